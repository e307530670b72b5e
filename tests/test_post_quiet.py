"""Tests of the quiet measurement (benches/post_quiet.py): false-wake count and the threshold."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_quiet
from wrdata import MeasureError

VDD = 1.62
DT = 20e-9


def case(folder, idle=-0.010, slope_mv_us=0.1, early_pulses=(), t_end=360e-6, wake_pre_high=False):
    """dd idles at `idle`, ramps from 60 us at slope; wake rises when dd crosses 0 (threshold = -idle)."""
    n = int(t_end / DT) + 1
    times = [k * DT for k in range(n)]
    dd, wake = [], []
    for t in times:
        v = idle + (max(0.0, t - 60e-6) * 1e6 * slope_mv_us * 1e-3)
        dd.append(v)
        w = VDD if v >= 0 else 0.0
        for a, b in early_pulses:
            if a <= t < b:
                w = VDD
        if wake_pre_high and 58e-6 <= t <= 61e-6:
            w = VDD
        wake.append(w)
    vdd = [VDD] * n
    mux = [VDD if t > 57e-6 else 0.0 for t in times]
    # the forced gate (atest) ramps 1.4 times faster than the detector difference, from 1.3 V at 60 us
    atest = [1.3 + 1.4 * max(0.0, t - 60e-6) * 1e6 * slope_mv_us * 1e-3 for t in times]
    write_table(os.path.join(folder, "quiet.txt"), times, [vdd, wake, mux, dd, atest])


class PostQuiet(unittest.TestCase):
    def test_known_threshold(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.010)
            got = figures(post_quiet, d)
        self.assertEqual(got["wake_edges"], 0)
        self.assertAlmostEqual(got["threshold_mv"], 10.0, delta=0.01)
        self.assertAlmostEqual(got["idle_mv"], -10.0, delta=0.01)
        self.assertAlmostEqual(got["gate_threshold_mv"], 14.0, delta=0.02)

    def test_threshold_scales(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.020)
            got = figures(post_quiet, d)
        self.assertAlmostEqual(got["threshold_mv"], 20.0, delta=0.01)

    def test_false_wake_edges_counted(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, early_pulses=((20e-6, 21e-6), (30e-6, 30.5e-6)))
            got = figures(post_quiet, d)
        self.assertEqual(got["wake_edges"], 4)

    def test_edge_after_watch_window_not_counted(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, early_pulses=((51e-6, 52e-6),))
            got = figures(post_quiet, d)
        self.assertEqual(got["wake_edges"], 0)

    def test_no_wake_on_ramp_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.050)
            with self.assertRaises(MeasureError):
                figures(post_quiet, d)

    def test_wake_high_at_ramp_start_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_pre_high=True)
            with self.assertRaises(MeasureError):
                figures(post_quiet, d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_quiet.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)


if __name__ == "__main__":
    unittest.main()
