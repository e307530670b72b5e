"""Tests of the operating-point audit's measurement (benches/post_op_audit.py)."""
import os
import tempfile
import unittest

from posthelp import figures, run_script
import post_op_audit
from wrdata import MeasureError

M2 = "xfront.xm2.msky130_fd_pr__nfet_01v8_lvt"
MPL = "xfront.xmpl.msky130_fd_pr__pfet_01v8_lvt"
MT1 = "xbb.xmt1.msky130_fd_pr__nfet_01v8"
# (vds, vdsat) in V at the last read: margins 70, 520 and 110 mV
DEVICES = {M2: (0.195, 0.125), MPL: (0.815, 0.295), MT1: (0.195, 0.085)}


def case(folder, devices=None, times=(35.002e-6, 40e-6), vdd=1.62, bias_ok=1.62, drift=None, drop=None,
         extra=()):
    """op_audit.txt with a read at each of times; drift {path: volts} moves a device's Vds at the first read."""
    devices = DEVICES if devices is None else devices
    lines = ["* time path vds vdsat"]
    for k, t in enumerate(times):
        lines.append(f"supply {t:.6E} vdd {vdd} bias_ok {bias_ok}")
        for p, (vds, vdsat) in devices.items():
            if drop and k == 0 and p == drop:
                continue
            if drift and k == 0 and p in drift:
                vds += drift[p]
            lines.append(f"{t:.6E} {p} {vds} {vdsat}")
    lines.extend(extra)
    with open(os.path.join(folder, "op_audit.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


class PostOpAudit(unittest.TestCase):
    def test_known_margins(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_op_audit, d)
        self.assertAlmostEqual(got["sat_margin_xfront_xm2_mv"], 70.0, delta=0.01)
        self.assertAlmostEqual(got["sat_margin_xfront_xmpl_mv"], 520.0, delta=0.01)
        self.assertAlmostEqual(got["sat_margin_xbb_xmt1_mv"], 110.0, delta=0.01)
        self.assertAlmostEqual(got["sat_margin_min_mv"], 70.0, delta=0.01)

    def test_least_in_both_orders(self):
        # the least margin is picked whichever device holds it and wherever it stands in the table
        for a, b in (((0.20, 0.17), (0.30, 0.10)), ((0.30, 0.10), (0.20, 0.17))):
            with tempfile.TemporaryDirectory() as d:
                case(d, devices={M2: a, MT1: b})
                got = figures(post_op_audit, d)
                out = run_script("post_op_audit.py", d).stdout
            self.assertAlmostEqual(got["sat_margin_min_mv"], 30.0, delta=0.01)
            least = M2 if a[0] - a[1] < b[0] - b[1] else MT1
            self.assertIn(f"# least saturation margin: {least.rsplit('.', 1)[0]}", out)

    def test_margin_is_vds_less_vdsat(self):
        # a swapped pair (Vdsat above Vds: triode) gives a negative margin, not its size
        with tempfile.TemporaryDirectory() as d:
            case(d, devices={M2: (0.074, 0.124), MT1: (0.195, 0.085)})
            got = figures(post_op_audit, d)
        self.assertAlmostEqual(got["sat_margin_min_mv"], -50.0, delta=0.01)

    def test_unsettled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drift={M2: 0.005})
            r = run_script("post_op_audit.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_small_drift_passes(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drift={M2: 0.0004})
            got = figures(post_op_audit, d)
        self.assertAlmostEqual(got["sat_margin_xfront_xm2_mv"], 70.0, delta=0.01)

    def test_bias_not_up_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, bias_ok=0.2)
            with self.assertRaises(MeasureError):
                figures(post_op_audit, d)

    def test_supply_down_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, vdd=0.5, bias_ok=0.5)
            with self.assertRaises(MeasureError):
                figures(post_op_audit, d)

    def test_one_read_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, times=(40e-6,))
            with self.assertRaises(MeasureError):
                figures(post_op_audit, d)

    def test_device_missing_at_one_read_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drop=MPL)
            with self.assertRaises(MeasureError):
                figures(post_op_audit, d)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, extra=[f"4.000000E-05 {MPL.replace('xmpl', 'xmx')} 0.8 #.3"])
            r = run_script("post_op_audit.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_vector_in_place_of_value_fails(self):
        # a saved vector echoes as many numbers: the line has the wrong width
        with tempfile.TemporaryDirectory() as d:
            case(d, extra=[f"4.000000E-05 {MPL.replace('xmpl', 'xmx')} 0.1 0.2 0.3 0.2"])
            r = run_script("post_op_audit.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_op_audit.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()


class FigureNames(unittest.TestCase):
    def test_wrapper_instance_left_out(self):
        self.assertEqual(post_op_audit.figure_name("xfront.xi.xm2_1.msky130_fd_pr__nfet_01v8_lvt"),
                         "sat_margin_xfront_xm2_1_mv")
        self.assertEqual(post_op_audit.figure_name("xbb.xmt1.msky130_fd_pr__nfet_01v8"), "sat_margin_xbb_xmt1_mv")

    def test_short_path_fails(self):
        with self.assertRaises(post_op_audit.MeasureError):
            post_op_audit.figure_name("xm2")
