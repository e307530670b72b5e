"""Tests of the datasheet's electrical table (scripts/datasheet_table.py) on the typed-in runs of
tests/cases/datasheet_table/: two configurations under signoff/ there (lofter with an include, lofter-front),
each run's values.csv and table.md (lofter_table_permuted.md is lofter_table.md with its columns in another
order and a Margin column, as scripts/margins.py prints one), and a datasheet with its markers. Known answers
are worked out by hand from those files; each garbled or missing input must fail with the datasheet untouched."""
import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "scripts"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(here, "cases", "datasheet_table")
SCRIPT = os.path.join(here, "..", "scripts", "datasheet_table.py")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class Run(unittest.TestCase):
    """Each test gets a fresh folder with build/signoff/lofter and lofter-front and a copy of the datasheet."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.sheet = os.path.join(self.tmp, "datasheet.md")
        self.put(self.sheet, case("datasheet.md"))
        self.runs = {}
        for run, values, table in (("lofter", "lofter_values.csv", "lofter_table.md"),
                                   ("lofter-front", "front_values.csv", "front_table.md")):
            d = os.path.join(self.tmp, "build", "signoff", run)
            self.put(os.path.join(d, "spec", "values.csv"), case(values))
            self.put(os.path.join(d, "spec", "table.md"), case(table))
            self.runs[run] = d

    def tearDown(self):
        shutil.rmtree(self.tmp)

    @staticmethod
    def put(path, text):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(text)

    def edit(self, run, name, old, new):
        path = os.path.join(self.runs[run], "spec", name)
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        self.put(path, text.replace(old, new, 1))

    def generate(self, runs=("lofter", "lofter-front"), root=CASES):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return dt.main([*(self.runs.get(r, r) for r in runs), "--run-name", "test run of 2026-12-25",
                            "--datasheet", self.sheet, "--root", root])

    def lines(self):
        """{row name: [condition, min, typ, max, unit, limit, view, status]} of the generated table."""
        out = {}
        with open(self.sheet) as f:
            for ln in f:
                if ln.startswith("| `"):
                    cells = [c.strip() for c in ln.strip().strip("|").split(" | ")]
                    out[cells[0].split("`")[1]] = cells[1:]
        return out

    def text(self):
        with open(self.sheet) as f:
            return f.read()

    def fails(self, **kw):
        before = self.text()
        self.assertEqual(self.generate(**kw), 1)
        self.assertEqual(self.text(), before)


class KnownAnswers(Run):
    def test_min_typ_max_whichever_order(self):
        self.assertEqual(self.generate(), 0)
        got = self.lines()
        # s11: ss_cold -20.95 (first line), tt -30, ff_hot -34.6, ss_hot -25.5
        self.assertEqual(got["s11"], ["tt, ss_cold, ss_hot, ff_hot", "-34.6", "-30", "-20.95", "dB", "at most -10",
                                      "extracted core", "met"])
        # the same lines in reverse order give the same table
        first = self.text()
        text = case("lofter_values.csv").splitlines()
        self.put(os.path.join(self.runs["lofter"], "spec", "values.csv"), "\n".join(text[:1] + text[:0:-1]) + "\n")
        self.put(self.sheet, case("datasheet.md"))
        self.assertEqual(self.generate(), 0)
        self.assertEqual(self.text(), first)

    def test_samples_statistics_and_points(self):
        self.assertEqual(self.generate(), 0)
        got = self.lines()
        self.assertEqual(got["threshold_spread"][:4], ["ss_cold, ss_hot: 3 samples each", "6.25", "-", "12.75"])
        self.assertEqual(got["threshold_3sigma"][:4], ["ss_cold, ss_hot: 3sigma of 3 samples each", "3.9", "-",
                                                       "14.6"])
        self.assertEqual(got["threshold_3sigma"][-1], "missed")
        # two 'at' points: min 10.2 at ss_hot -43 dBm, max 25.35 at tt -40 dBm, typ both tt values
        self.assertEqual(got["det_swing"][:4], ["prf_dbm=-43 or prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot", "10.2",
                                                "13.39 to 25.35", "25.35"])
        # two figures printed at tt
        self.assertEqual(got["supply_step_excursion"][1:4], ["1.86", "1.86 to 2.5", "3.3"])
        self.assertEqual(got["burst_stretch"], ["prf_dbm=-50; tt", "3", "3", "3", "bits", "at most 0",
                                                "extracted core", "missed (stretch)"])
        self.assertEqual(got["flow_setup"], ["-", "-", "-", "-", "ns", "at least 0", "stock flow", "not measured"])

    def test_views_from_run_name_and_bench(self):
        self.assertEqual(self.generate(), 0)
        got = self.lines()
        views = {name: cells[6] for name, cells in got.items()}
        self.assertEqual(views["burst_typical"], "extracted core")       # values.csv says "schematic"
        self.assertEqual(views["model_threshold"], "model against extracted core")
        self.assertEqual(views["model_wake_level"], "model")
        self.assertEqual(views["logic_bench"], "logic simulation")
        self.assertEqual(views["flow_setup"], "stock flow")
        self.assertEqual(views["front_swing_40dbm"], "extracted core")
        self.assertEqual(got["front_swing_40dbm"][:4], ["prf_dbm=-40; tt, ss_cold, ff_hot", "23.239", "25.124",
                                                        "25.124"])
        text = self.text()
        self.assertIn("lofter_front on its extracted netlist (capacitance only), lofter_bias, lofter_bb", text)
        self.assertIn("from the test run of 2026-12-25.", text)

    def test_about_with_a_bar_stays_one_cell(self):
        self.assertEqual(self.generate(), 0)
        self.assertIn(r"in the burst \| at two levels |", self.text())

    def test_only_the_section_changes(self):
        self.assertEqual(self.generate(), 0)
        old, new = case("datasheet.md"), self.text()
        head, tail = old.split(dt.BEGIN)[0], old.split(dt.END)[1]
        self.assertTrue(new.startswith(head + dt.BEGIN + "\n"))
        self.assertTrue(new.endswith(dt.END + tail))
        self.assertNotIn("An old table", new)
        # a second run over its own output gives the same file
        self.assertEqual(self.generate(), 0)
        self.assertEqual(self.text(), new)

    def test_header_names_not_positions(self):
        self.assertEqual(self.generate(), 0)
        first = self.text()
        self.put(os.path.join(self.runs["lofter"], "spec", "table.md"), case("lofter_table_permuted.md"))
        self.put(self.sheet, case("datasheet.md"))
        self.assertEqual(self.generate(), 0)
        self.assertEqual(self.text(), first)

    def test_command_line(self):
        r = subprocess.run([sys.executable, SCRIPT, self.runs["lofter"], "--run-name", "x", "--datasheet",
                            self.sheet, "--root", CASES], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        r = subprocess.run([sys.executable, SCRIPT, self.runs["lofter"], "--run-name", "x", "--datasheet",
                            self.sheet, "--root", self.tmp], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertIn("lofter.toml", r.stderr)


class Fails(Run):
    def test_garbled_value(self):
        self.edit("lofter", "values.csv", "s11,tt,-30.0,", "s11,tt,-3O.0,")
        self.fails()

    def test_line_with_a_field_missing(self):
        self.edit("lofter", "values.csv", "s11,tt,-30.0,dB,schematic", "s11,tt,-30.0,dB")
        self.fails()

    def test_wrong_header(self):
        self.edit("lofter", "values.csv", "row,where,value", "row,value,where")
        self.fails()

    def test_place_not_understood(self):
        self.edit("lofter", "values.csv", "ss_cold sample 2", "ss_cold sample two")
        self.fails()

    def test_unknown_corner(self):
        self.edit("lofter", "values.csv", "s11,ff_hot,", "s11,ff_cold,")
        self.fails()

    def test_row_with_no_line_in_table(self):
        self.edit("lofter", "values.csv", "logic_bench,tt,0.0,checks,schematic\n",
                  "logic_bench,tt,0.0,checks,schematic\nlogic_reset,tt,0.0,outputs,schematic\n")
        self.fails()

    def test_row_whose_table_line_is_gone(self):
        self.edit("lofter", "table.md", "| input S11 at 433.92 MHz |", "| input S11 at 434 MHz |")
        self.fails()

    def test_unit_disagrees(self):
        self.edit("lofter", "table.md", "| at most -10 | -20.95 | dB |", "| at most -10 | -20.95 | mV |")
        self.fails()

    def test_least_from_another_run(self):
        self.edit("lofter", "table.md", "| -34.6 | -20.95 |", "| -34.5 | -20.95 |")
        self.fails()

    def test_figures_in_table_but_not_in_values(self):
        self.edit("lofter", "table.md", "| at least 0 |  | ns |  |  |  | not measured |",
                  "| at least 0 | 1 | ns | tt | 1 | 1 | met on the schematic |")
        self.fails()

    def test_table_without_a_column(self):
        self.edit("lofter", "table.md", "| Least | Greatest |", "| Lowest | Greatest |")
        self.fails()

    def test_table_line_with_a_cell_missing(self):
        self.edit("lofter", "table.md", "| 0 | 0 | met on the schematic |\n", "| 0 | met on the schematic |\n")
        self.fails()

    def test_empty_table(self):
        self.put(os.path.join(self.runs["lofter"], "spec", "table.md"), "no table here\n")
        self.fails()

    def test_missing_values(self):
        os.remove(os.path.join(self.runs["lofter-front"], "spec", "values.csv"))
        self.fails()

    def test_missing_table(self):
        os.remove(os.path.join(self.runs["lofter"], "spec", "table.md"))
        self.fails()

    def test_run_name_unknown(self):
        other = os.path.join(self.tmp, "build", "signoff", "lofter.sim.quiet")
        shutil.copytree(self.runs["lofter"], other)
        self.fails(runs=(other,))

    def test_configuration_missing(self):
        self.fails(root=self.tmp)

    def test_markers(self):
        text = case("datasheet.md")
        for broken in (text.replace(dt.END, ""), text.replace(dt.BEGIN, ""),
                       text.replace(dt.END, dt.END + "\n" + dt.END),
                       text.replace(dt.BEGIN, "@@").replace(dt.END, dt.BEGIN).replace("@@", dt.END)):
            self.put(self.sheet, broken)
            self.fails()

    def test_datasheet_missing(self):
        os.remove(self.sheet)
        self.assertEqual(self.generate(), 1)
        self.assertFalse(os.path.exists(self.sheet))


if __name__ == "__main__":
    unittest.main()
