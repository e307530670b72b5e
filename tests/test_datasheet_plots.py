"""Tests of the datasheet curves' inputs (scripts/datasheet_plots.py), on the hand-made inputs of
tests/cases/datasheet/ (values.csv and its variants, model_front.txt, and the tables of make_tables.py there).
They read and check; they draw nothing, so they run without matplotlib."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "scripts"))
import datasheet_plots as dp  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASES = os.path.join(here, "cases", "datasheet")
SCRIPT = os.path.join(here, "..", "scripts", "datasheet_plots.py")


def case(name):
    return os.path.join(CASES, name)


def build_folder(root, values="values.csv", front="model_front.txt", leave_out=()):
    """A run's folder in root with the case files where signoff and the model bench leave them."""
    spec = os.path.join(root, "spec")
    files = {"values.csv": values, "s11/tt/s11.txt": "s11_100ohm.txt", "s11/ss_cold/s11.txt": "s11_60ohm.txt",
             "startup/tt/startup.txt": "startup.txt", "model/tt/model_front.txt": front}
    for dest, src in files.items():
        if dest in leave_out:
            continue
        os.makedirs(os.path.dirname(os.path.join(spec, dest)), exist_ok=True)
        shutil.copy(case(src), os.path.join(spec, dest))
    return root


class Values(unittest.TestCase):
    def test_known_rows(self):
        rows = dp.read_values(case("values.csv"))
        self.assertEqual(len(rows), 12)
        self.assertEqual(rows[0], ("threshold_typical", "tt", 9.9942, "mV", "schematic"))
        # a quoted place with a comma stays one field
        self.assertEqual(rows[7][1], "ss_cold, 3sigma of 3 samples")

    def test_garbled_line_fails_naming_it(self):
        with self.assertRaises(MeasureError) as e:
            dp.read_values(case("values_garbled.csv"))
        self.assertIn("values_garbled.csv:12", str(e.exception))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            dp.read_values(case("no_such_values.csv"))

    def test_wrong_header_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "values.csv")
            with open(p, "w") as f:
                f.write("row,value,where,unit,netlist\ns11,tt,-20,dB,schematic\n")
            with self.assertRaises(MeasureError):
                dp.read_values(p)

    def test_threshold_samples_in_sample_order(self):
        # the file lists ss_cold's samples 2, 1, 3; the corners differ, so a swap of corners shows
        got, view = dp.threshold_samples(dp.read_values(case("values.csv")), samples=3)
        self.assertEqual(got["ss_cold"], [6.25, 11.5, 9.0])
        self.assertEqual(got["ss_hot"], [7.0, 12.75, 8.5])
        self.assertEqual(view, "schematic")

    def test_threshold_missing_sample_fails(self):
        rows = dp.read_values(case("values.csv"))
        with self.assertRaises(MeasureError) as e:
            dp.threshold_samples(rows, samples=4)
        self.assertIn("samples 4 missing", str(e.exception))
        # the script's own count: 100 samples, which the 3-sample case does not hold
        with self.assertRaises(MeasureError):
            dp.threshold_samples(rows)

    def test_threshold_duplicate_and_stray_corner_fail(self):
        rows = dp.read_values(case("values.csv"))
        with self.assertRaises(MeasureError):
            dp.threshold_samples(rows + [("threshold_100", "ss_hot sample 2", 9.0, "mV", "schematic")], samples=3)
        with self.assertRaises(MeasureError):
            dp.threshold_samples(rows + [("threshold_100", "tt sample 1", 9.0, "mV", "schematic")], samples=3)
        with self.assertRaises(MeasureError):
            dp.threshold_samples(rows + [("threshold_100", "ss_hot", 9.0, "mV", "schematic")], samples=3)

    def test_views(self):
        rows = dp.read_values(case("values_extracted.csv"))
        self.assertEqual(dp.corner_values(rows, "s11", "dB"), ([("tt", -9.54), ("ss_cold", -20.83)], "extracted core"))
        self.assertEqual(dp.corner_values(rows, "bias_startup", "us")[1], "schematic")
        mixed = rows + [("s11", "ff_hot", -25.0, "dB", "schematic")]
        with self.assertRaises(MeasureError):
            dp.corner_values(mixed, "s11", "dB")
        with self.assertRaises(MeasureError):
            dp.view_of([("s11", "tt", -25.0, "dB", "nokit")], "s11")

    def test_wrong_unit_and_absent_row_fail(self):
        rows = dp.read_values(case("values.csv"))
        with self.assertRaises(MeasureError):
            dp.corner_values(rows, "s11", "mV")
        with self.assertRaises(MeasureError):
            dp.corner_values(rows, "no_such_row", "dB")

    def test_wake_trip(self):
        rows = dp.read_values(case("values.csv"))
        self.assertEqual(dp.wake_trip(rows), (9.9942, "schematic"))
        self.assertIsNone(dp.wake_trip([r for r in rows if r[0] != "threshold_typical"]))
        with self.assertRaises(MeasureError):
            dp.wake_trip(rows + [("threshold_typical", "tt", 10.1, "mV", "schematic")])


class S11(unittest.TestCase):
    def test_known_reflections(self):
        # 100 ohm: |S11| = 1/3, -9.542 dB; 60 ohm: 10/110, -20.828 dB; at every point and at the carrier
        for name, want in (("s11_100ohm.txt", -9.542), ("s11_60ohm.txt", -20.828)):
            freq, s11, at_fc = dp.read_s11(case(name))
            self.assertEqual((freq[0], freq[-1], len(freq)), (380e6, 490e6, 12))
            for x in s11 + [at_fc]:
                self.assertAlmostEqual(x, want, delta=0.002)

    def test_table_must_agree(self):
        dp.read_s11(case("s11_60ohm.txt"), -20.83)
        with self.assertRaises(MeasureError) as e:
            dp.read_s11(case("s11_60ohm.txt"), -9.54)
        self.assertIn("not the same run", str(e.exception))

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(MeasureError):
            dp.read_s11(case("s11_garbled.txt"))
        with self.assertRaises(MeasureError):
            dp.read_s11(case("no_such_s11.txt"))

    def test_short_sweep_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "s11.txt")
            with open(case("s11_60ohm.txt")) as f:
                lines = f.read().splitlines()
            with open(p, "w") as f:
                f.write("\n".join(lines[:-1]) + "\n")           # ends at 480 MHz
            with self.assertRaises(MeasureError):
                dp.read_s11(p)


class Startup(unittest.TestCase):
    def test_known_start(self):
        d = dp.read_startup(case("startup.txt"), 4.99623)
        # 2 us + 1 us * ln 20 = 4.996 us; times in us, currents in uA, voltages in V
        self.assertAlmostEqual(d["t_start_us"], 4.996, delta=0.01)
        self.assertEqual((d["t_us"][0], d["t_us"][-1]), (0.0, 20.0))
        self.assertAlmostEqual(d["icore_ua"][-1], 3.5, delta=0.001)
        self.assertAlmostEqual(d["vdd_v"][-1], 1.8, delta=1e-9)
        self.assertEqual(d["bias_ok_v"][20], 0.0)                  # 5 us: bias_ok not yet up
        self.assertAlmostEqual(d["bias_ok_v"][24], 1.08, delta=1e-9)  # 6 us: up, with the supply at 1.08 V

    def test_table_must_agree(self):
        with self.assertRaises(MeasureError):
            dp.read_startup(case("startup.txt"), 9.99)

    def test_garbled_and_missing_fail(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "startup.txt")
            with open(case("startup.txt")) as f:
                lines = f.read().splitlines()
            lines[40] = lines[40].rsplit(" ", 1)[0]                 # a line cut short
            with open(p, "w") as f:
                f.write("\n".join(lines) + "\n")
            with self.assertRaises(MeasureError):
                dp.read_startup(p)
        with self.assertRaises(MeasureError):
            dp.read_startup(case("no_such_startup.txt"))


class Front(unittest.TestCase):
    def test_known_columns(self):
        f = dp.read_front(case("model_front.txt"))
        self.assertEqual(len(f["p_dbm"]), 11)
        self.assertEqual((f["p_dbm"][0], f["p_dbm"][-1]), (-60.0, -30.0))
        # at -42 dBm the measured swing and the fit differ: a swap of the two columns shows
        k = f["p_dbm"].index(-42.0)
        self.assertEqual((f["a_mv"][k], f["dv_mv"][k], f["dv_fit_mv"][k]), (50.49, 11.96, 12.46))

    def test_garbled_line_fails_naming_it(self):
        with self.assertRaises(MeasureError) as e:
            dp.read_front(case("model_front_garbled.txt"))
        self.assertIn("model_front_garbled.txt:6", str(e.exception))

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            dp.read_front(case("no_such_model_front.txt"))

    def test_header_power_and_sign_fail(self):
        with open(case("model_front.txt")) as f:
            lines = f.read().splitlines()
        for bad in (["p_dbm dv_mv a_mv dv_fit_mv"] + lines[1:],          # columns in another order
                    lines[1:],                                          # no header
                    lines[:3] + [lines[2]] + lines[3:],                 # power repeats
                    lines[:2] + ["-58.5 7.5 -0.1 0.4"] + lines[2:]):    # a swing below zero on the log scale
            with tempfile.TemporaryDirectory() as d:
                p = os.path.join(d, "model_front.txt")
                with open(p, "w") as f:
                    f.write("\n".join(bad) + "\n")
                with self.assertRaises(MeasureError):
                    dp.read_front(p)


class Gather(unittest.TestCase):
    def test_whole_folder(self):
        with tempfile.TemporaryDirectory() as d:
            got, notes = dp.gather(build_folder(d), samples=3)
        self.assertEqual(notes, [])
        curves, view = got["s11"]
        self.assertEqual([c for c, _ in curves], ["tt", "ss_cold"])
        self.assertAlmostEqual(curves[1][1][2], -20.828, delta=0.002)
        self.assertEqual(got["startup"][0][0][0], "tt")
        self.assertEqual(got["trip"], (9.9942, "schematic"))
        self.assertEqual(got["threshold"][0]["ss_hot"], [7.0, 12.75, 8.5])

    def test_receiver_run_names_the_extracted_core(self):
        # the whole run of signoff/lofter.toml (folder "lofter"): "schematic" rows are the extracted core's
        with tempfile.TemporaryDirectory() as d:
            run = os.path.join(d, "lofter")
            os.makedirs(run)
            got, _ = dp.gather(build_folder(run), samples=3)
        self.assertEqual(got["s11"][1], "extracted core, other blocks schematic")
        self.assertEqual(got["startup"][1], "extracted core, other blocks schematic")
        self.assertEqual(got["threshold"][1], "extracted core, other blocks schematic")
        self.assertEqual(got["trip"], (9.9942, "extracted core, other blocks schematic"))

    def test_absent_trip_is_a_note(self):
        with tempfile.TemporaryDirectory() as d:
            build_folder(d)
            p = os.path.join(d, "spec", "values.csv")
            with open(p) as f:
                kept = [ln for ln in f if not ln.startswith("threshold_typical,")]
            with open(p, "w") as f:
                f.writelines(kept)
            got, notes = dp.gather(d, samples=3)
        self.assertIsNone(got["trip"])
        self.assertEqual(len(notes), 1)
        self.assertIn("threshold_typical", notes[0])

    def test_every_problem_named(self):
        with tempfile.TemporaryDirectory() as d:
            build_folder(d, leave_out=("s11/ss_cold/s11.txt", "model/tt/model_front.txt"))
            with self.assertRaises(MeasureError) as e:
                dp.gather(d, samples=3)
        msg = str(e.exception)
        self.assertIn(os.path.join("s11", "ss_cold", "s11.txt"), msg)
        self.assertIn("model_front.txt", msg)
        self.assertEqual(len(msg.splitlines()), 2)


class Script(unittest.TestCase):
    def run_script(self, build, out):
        return subprocess.run([sys.executable, SCRIPT, build, out], capture_output=True, text=True)

    def test_missing_inputs_exit_nonzero_with_no_figure(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "out")
            r = self.run_script(os.path.join(d, "empty"), out)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("values.csv", r.stderr)
            self.assertIn("model_front.txt", r.stderr)
            self.assertFalse(os.path.exists(out))

    def test_garbled_input_exits_nonzero_with_no_figure(self):
        # the case folder's threshold_100 row holds 3 samples, not the 100 the script takes, and its
        # model_front.txt is garbled: both are named, nothing is drawn
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "out")
            r = self.run_script(build_folder(os.path.join(d, "run"), front="model_front_garbled.txt"), out)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("model_front.txt:6", r.stderr)
            self.assertIn("threshold_100", r.stderr)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
