"""Tests of the lna_ac measurement (benches/post_lna_ac.py) on tables with known answers."""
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

# Operating point with round numbers: tau_rf = 100 fF * (1 kohm || 1/1 mS) = 50 ps, tau_n1 = 50 fF * 500 ohm
# = 25 ps, tau_cg = (20 fF + 100 fF series 100 fF = 70 fF) * 5 kohm = 350 ps; sum 425 ps -> 374.5 MHz.
OP = {"gm1": 0.8e-3, "gmb1": 0.2e-3, "css1": 30e-15, "cbs1": 20e-15, "cbd1": 10e-15, "cgd1": 5e-15,
      "gm2": 1.8e-3, "gmb2": 0.2e-3, "id2": 100e-6, "css2": 20e-15, "cbs2": 10e-15, "cbd2": 8e-15,
      "cgd2": 2e-15, "cgg3": 97e-15, "cc": 100e-15, "vrl": 0.5, "cw_rf": 50e-15, "cw_n1": 5e-15,
      "cw_cg": 10e-15, "cw_g3": 3e-15, "rs": 1000.0}


def expected_f3(fp_mhz):
    return fp_mhz * math.sqrt(1 + 2 * (20.0 / fp_mhz) ** 2)


def write_case(folder, op=OP, fp=300e6, r0=2000.0, drop=None, garble=False):
    with open(os.path.join(folder, "zvtc.txt"), "w") as f:
        for k, v in op.items():
            if k != drop:
                f.write(f"{k} {v:.9e}\n")
    with open(os.path.join(folder, "ac.txt"), "w") as f:
        for k in range(0, 401):
            fr = 1e6 * 10 ** (k / 100)
            z = r0 / complex(1, fr / fp)
            f.write(f" {fr:.8e} {z.real:.8e} {z.imag:.8e}\n")
        if garble:
            f.write(" 1e10 x1 0\n")


class PostLnaAc(unittest.TestCase):
    def run_main(self, folder):
        lines = []
        old = sys.stdout
        try:
            import io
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
        self.assertAlmostEqual(got["tau_rf_ps"], 50.0, delta=0.1)
        self.assertAlmostEqual(got["tau_n1_ps"], 25.0, delta=0.1)
        self.assertAlmostEqual(got["tau_cg_ps"], 350.0, delta=0.5)
        self.assertAlmostEqual(got["zvtc_mhz"], 1e6 / (2 * math.pi * 425), delta=0.5)
        # single pole at 300 MHz; the figure is referred to |z(20 MHz)|, so it lies at
        # fp sqrt(1 + 2 (20 MHz / fp)^2) = 301.3 MHz
        self.assertAlmostEqual(got["f3db_mhz"], expected_f3(300.0), delta=0.5)
        self.assertAlmostEqual(got["zvtc_error_pct"], abs(374.5 - 301.3) / 301.3 * 100, delta=0.5)

    def test_pole_moves_figure(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, fp=150e6)
            got = self.run_main(d)
        self.assertAlmostEqual(got["f3db_mhz"], expected_f3(150.0), delta=0.5)

    def test_negative_capacitance_sign_does_not_matter(self):
        op = dict(OP, css1=-30e-15)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, op=op)
            got = self.run_main(d)
        self.assertAlmostEqual(got["tau_rf_ps"], 50.0, delta=0.1)

    def test_missing_value_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, drop="cgg3")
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
