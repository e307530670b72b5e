"""Tests of the lna_ac measurement (benches/post_lna_ac.py) on tables with known answers."""
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import post_lna_ac  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# Nodes with round numbers: tau_rf = 200 fF * 250 ohm = 50 ps, tau_n1 = 50 fF * 500 ohm = 25 ps,
# tau_cg = 70 fF * 5 kohm = 350 ps; sum 425 ps -> 374.5 MHz. The rf_in tables carry a 1 mH coil as the bench's.
NODES = {"rf": (200e-15, 250.0), "n1": (50e-15, 500.0), "cg": (70e-15, 5000.0)}
LRET = 1e-3


def node_v(f, c, r, coil=False):
    y = 1 / r + complex(0, 2 * math.pi * f * c)
    if coil:
        y += 1 / complex(0, 2 * math.pi * f * LRET)
    return 1 / y


def freqs():
    return [1e6 * 10 ** (k / 40) for k in range(0, 161)]


def write_case(folder, nodes=NODES, fp=300e6, r0=2000.0, drop=None, garble=False, lret=LRET):
    with open(os.path.join(folder, "board.txt"), "w") as f:
        f.write(f"lret {lret:.6e}\n")
    tables = {
        "ac": lambda fr: [r0 / complex(1, fr / fp), node_v(fr, *nodes["rf"], coil=True)],
        "rn1": lambda fr: [node_v(fr, *nodes["n1"])],
        "rcg": lambda fr: [node_v(fr, *nodes["cg"])],
        "crf": lambda fr: [node_v(fr, *nodes["rf"], coil=True)],
        "cn1": lambda fr: [node_v(fr, *nodes["n1"])],
        "ccg": lambda fr: [node_v(fr, *nodes["cg"])],
    }
    for name, fn in tables.items():
        if name == drop:
            continue
        with open(os.path.join(folder, name + ".txt"), "w") as f:
            for fr in freqs():
                f.write("".join(f" {fr:.8e} {v.real:.8e} {v.imag:.8e}" for v in fn(fr)) + "\n")
            if garble and name == "ccg":
                f.write(" 1e10 x1 0\n")


def expected_f3(fp_mhz):
    return fp_mhz * math.sqrt(1 + 2 * (20.0 / fp_mhz) ** 2)


class PostLnaAc(unittest.TestCase):
    def run_main(self, folder):
        old = sys.stdout
        try:
            sys.stdout = io.StringIO()
            post_lna_ac.main(folder)
            lines = sys.stdout.getvalue().splitlines()
        finally:
            sys.stdout = old
        return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if " = " in l and not l.startswith("#")}

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            got = self.run_main(d)
        self.assertAlmostEqual(got["tau_rf_ps"], 50.0, delta=0.5)
        self.assertAlmostEqual(got["tau_n1_ps"], 25.0, delta=0.25)
        self.assertAlmostEqual(got["tau_cg_ps"], 350.0, delta=2)
        self.assertAlmostEqual(got["c_cg_ff"], 70.0, delta=0.5)
        self.assertAlmostEqual(got["zvtc_mhz"], 1e6 / (2 * math.pi * 425), delta=1)
        # single pole at 300 MHz, referred to |z(20 MHz)|: fp sqrt(1 + 2 (20 MHz / fp)^2) = 301.3 MHz
        self.assertAlmostEqual(got["f3db_mhz"], expected_f3(300.0), delta=0.5)
        self.assertAlmostEqual(got["zvtc_error_pct"], abs(374.5 - 301.3) / 301.3 * 100, delta=0.6)

    def test_a_doubled_capacitance_doubles_its_time_constant(self):
        nodes = dict(NODES, cg=(140e-15, 5000.0))
        with tempfile.TemporaryDirectory() as d:
            write_case(d, nodes=nodes)
            got = self.run_main(d)
        self.assertAlmostEqual(got["tau_cg_ps"], 700.0, delta=4)
        self.assertAlmostEqual(got["tau_n1_ps"], 25.0, delta=0.25)

    def test_the_board_coil_is_what_is_taken_out_at_rf_in(self):
        # the tables carry a 1 mH coil; told 10 nH instead, rf_in's capacitance takes 1 / (w^2 L) = 63 pF more
        with tempfile.TemporaryDirectory() as d:
            write_case(d, lret=1e-8)
            got = self.run_main(d)
        self.assertGreater(got["tau_rf_ps"], 1000.0)
        self.assertAlmostEqual(got["tau_n1_ps"], 25.0, delta=0.25)

    def test_pole_moves_figure(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, fp=150e6)
            got = self.run_main(d)
        self.assertAlmostEqual(got["f3db_mhz"], expected_f3(150.0), delta=0.5)

    def test_inductive_node_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, nodes=dict(NODES, n1=(-50e-15, 500.0)))
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, drop="cn1")
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, garble=True)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_missing_file_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, os.path.join(BENCHES, "post_lna_ac.py")], cwd=d,
                               capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("f3db_mhz =", r.stdout)

    def test_no_fall_within_sweep_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, fp=1e12)
            with self.assertRaises(MeasureError):
                self.run_main(d)


if __name__ == "__main__":
    unittest.main()
