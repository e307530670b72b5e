"""Tests of the threshold measurement (benches/post_threshold.py): the wake threshold on the force ramp."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_threshold
from wrdata import MeasureError

VDD = 1.62
DT = 20e-9
RAMP = 125e-6          # the force ramp's start (post_threshold.RAMP_START)


def case(folder, idle=-0.010, slope_mv_us=0.1, t_end=300e-6, wake_pre_high=False, early_rise=None,
         vdd=VDD, drop_atest=False):
    """dd idles at `idle` (and at idle - 3 mV before 50 us), ramps from 125 us at slope; wake rises when dd
    crosses 0 (threshold = -idle). atest idles at 1.42 V and ramps 1.5 times faster than dd."""
    n = int(t_end / DT) + 1
    times = [k * DT for k in range(n)]
    dd, wake, atest = [], [], []
    for t in times:
        v = idle + max(0.0, t - RAMP) * 1e6 * slope_mv_us * 1e-3 - (3e-3 if t < 50e-6 else 0.0)
        dd.append(v)
        w = vdd if v >= 0 else 0.0
        if wake_pre_high and RAMP - 2e-6 <= t <= RAMP + 1e-6:
            w = vdd
        if early_rise is not None and early_rise[0] <= t < early_rise[1]:
            w = vdd
        wake.append(w)
        atest.append(1.42 + 1.5 * max(0.0, t - RAMP) * 1e6 * slope_mv_us * 1e-3)
    columns = [[vdd] * n, wake, dd] + ([] if drop_atest else [atest])
    write_table(os.path.join(folder, "threshold.txt"), times, columns)


class PostThreshold(unittest.TestCase):
    def test_known_threshold(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.010)
            got = figures(post_threshold, d)
        self.assertAlmostEqual(got["threshold_mv"], 10.0, delta=0.01)
        self.assertAlmostEqual(got["idle_mv"], -10.0, delta=0.01)
        self.assertAlmostEqual(got["gate_threshold_mv"], 15.0, delta=0.02)

    def test_threshold_scales_and_sign(self):
        # twice the imbalance reads twice the threshold; the idle keeps its sign
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.020, t_end=400e-6)
            got = figures(post_threshold, d)
        self.assertAlmostEqual(got["threshold_mv"], 20.0, delta=0.01)
        self.assertAlmostEqual(got["idle_mv"], -20.0, delta=0.01)

    def test_idle_is_the_50_to_54_us_mean(self):
        # dd sits 3 mV lower before 50 us: the idle window leaves it out
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.008)
            got = figures(post_threshold, d)
        self.assertAlmostEqual(got["threshold_mv"], 8.0, delta=0.01)

    def test_edge_before_the_ramp_is_not_the_threshold(self):
        # a wake pulse at 100 to 101 us (before the ramp) is not taken; the ramp's edge is
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.010, early_rise=(100e-6, 101e-6))
            got = figures(post_threshold, d)
        self.assertAlmostEqual(got["threshold_mv"], 10.0, delta=0.01)

    def test_no_wake_on_ramp_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.050)
            with self.assertRaises(MeasureError):
                figures(post_threshold, d)

    def test_wake_high_at_ramp_start_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_pre_high=True)
            with self.assertRaises(MeasureError):
                figures(post_threshold, d)

    def test_run_ending_before_the_ramp_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, t_end=100e-6)
            with self.assertRaises(MeasureError):
                figures(post_threshold, d)

    def test_low_supply_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, vdd=0.8)
            with self.assertRaises(MeasureError):
                figures(post_threshold, d)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drop_atest=True)
            r = run_script("post_threshold.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            path = os.path.join(d, "threshold.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[1000] = lines[1000].replace("e", "#", 2)
            with open(path, "w") as f:
                f.writelines(lines)
            r = run_script("post_threshold.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_threshold.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)


if __name__ == "__main__":
    unittest.main()
