"""Tests of the quiet measurement (benches/post_quiet.py): false-wake count and the threshold."""
import math
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_quiet
from wrdata import MeasureError

VDD = 1.62
DT = 20e-9


RAMP = 165e-6          # the force ramp's start (post_quiet.RAMP_START)
VGD_IDLE = 1.425       # the true idle vgd


def case(folder, idle=-0.010, slope_mv_us=0.1, early_pulses=(), t_end=460e-6, wake_pre_high=False,
         start_offset=0.0, drop_vgd=False):
    """dd idles at `idle`, ramps from 165 us at slope; wake rises when dd crosses 0 (threshold = -idle).

    The tester's read (atest from 160 us, the ramp's start value) lies start_offset above the true idle vgd,
    which vgd holds until 55 us (after that it follows the force)."""
    n = int(t_end / DT) + 1
    times = [k * DT for k in range(n)]
    dd, wake, vgd = [], [], []
    for t in times:
        v = idle + (max(0.0, t - RAMP) * 1e6 * slope_mv_us * 1e-3)
        dd.append(v)
        w = VDD if v >= 0 else 0.0
        for a, b in early_pulses:
            if a <= t < b:
                w = VDD
        if wake_pre_high and RAMP - 2e-6 <= t <= RAMP + 1e-6:
            w = VDD
        wake.append(w)
        vgd.append(VGD_IDLE if t < 55e-6 else 1.30)
    vdd = [VDD] * n
    mux = [VDD if t > 57e-6 else 0.0 for t in times]
    # atest: the tester's 1.30 V until it has read vgd, then the held read; from 165 us it ramps 1.4 times
    # faster than the detector difference.
    start = VGD_IDLE + start_offset
    atest = [(1.30 if t < 160e-6 else start) + 1.4 * max(0.0, t - RAMP) * 1e6 * slope_mv_us * 1e-3
             for t in times]
    columns = [vdd, wake, mux, dd, atest] + ([] if drop_vgd else [vgd])
    write_table(os.path.join(folder, "quiet.txt"), times, columns)


class PostQuiet(unittest.TestCase):
    def test_known_threshold(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.010)
            got = figures(post_quiet, d)
        self.assertEqual(got["wake_edges"], 0)
        self.assertAlmostEqual(got["threshold_mv"], 10.0, delta=0.01)
        self.assertAlmostEqual(got["idle_mv"], -10.0, delta=0.01)
        self.assertAlmostEqual(got["gate_threshold_mv"], 14.0, delta=0.02)
        self.assertAlmostEqual(got["start_error_mv"], 0.0, delta=1e-3)

    def test_start_error_both_signs(self):
        # A read 0.6 mV high and one 0.9 mV low: the row's figure is the size, the printed offset keeps the sign.
        for offset, size in ((0.6e-3, 0.6), (-0.9e-3, 0.9)):
            with tempfile.TemporaryDirectory() as d:
                case(d, start_offset=offset)
                got = figures(post_quiet, d)
            self.assertAlmostEqual(got["start_error_mv"], size, delta=1e-3)
            self.assertAlmostEqual(got["start_offset_mv"], offset * 1e3, delta=1e-3)
            # the gate-referred threshold counts from the tester's start, wherever that lies
            self.assertAlmostEqual(got["gate_threshold_mv"], 14.0, delta=0.02)

    def test_start_error_is_against_idle_vgd_not_forced(self):
        # vgd follows the force (1.30 V) after 55 us: the true value is its idle mean, 50 to 54 us, before that.
        with tempfile.TemporaryDirectory() as d:
            case(d, start_offset=95e-3)
            got = figures(post_quiet, d)
        self.assertAlmostEqual(got["start_error_mv"], 95.0, delta=1e-3)

    def test_missing_vgd_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drop_vgd=True)
            r = run_script("post_quiet.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("start_error_mv =", r.stdout)

    def test_production_figures_known_answer(self):
        # threshold 10 mV, gate 14 mV: ratio 1.4; each limit over 1.4; 14 mV lies inside the limits
        l_lo, l_hi = post_quiet.production_limits()
        with tempfile.TemporaryDirectory() as d:
            case(d, idle=-0.010)
            got = figures(post_quiet, d)
        self.assertAlmostEqual(got["gate_ratio"], 1.4, delta=0.003)
        self.assertAlmostEqual(got["prod_lo_mv"], l_lo / 1.4, delta=0.02)
        self.assertAlmostEqual(got["prod_hi_mv"], l_hi / 1.4, delta=0.05)
        self.assertEqual(got["prod_reject"], 0)

    def test_production_reject_both_ends(self):
        limits = (8.0, 28.0)
        self.assertEqual(post_quiet.production(5.0, 7.9, limits)[3], 1)
        self.assertEqual(post_quiet.production(20.0, 28.1, limits)[3], 1)
        self.assertEqual(post_quiet.production(10.0, 8.0, limits)[3], 0)
        self.assertEqual(post_quiet.production(18.0, 28.0, limits)[3], 0)
        ratio, lo, hi, _ = post_quiet.production(10.0, 16.0, limits)
        self.assertAlmostEqual(ratio, 1.6)
        self.assertAlmostEqual(lo, 5.0)
        self.assertAlmostEqual(hi, 17.5)

    def test_production_limits_derivation(self):
        # ratio 1.5 to 1.6 (sigma 0 leaves the extremes), read error 1 mV:
        # L_lo = 5.25 x 1.6 + 1 = 9.40, L_hi = 19 x 1.5 - 1 = 27.50
        rec = {"a": (1.55, 0.0, 1.5, 1.6)}
        self.assertEqual(post_quiet.production_limits(rec, 4.0, 1.0), (9.4, 27.5))
        # a guard of 4 sigma wider than the extremes takes over, on each side
        rec = {"a": (1.55, 0.02, 1.5, 1.6)}
        lo, hi = post_quiet.production_limits(rec, 4.0, 1.0)
        self.assertAlmostEqual(lo, math.ceil((5.25 * 1.63 + 1.0) * 100) / 100)
        self.assertAlmostEqual(hi, math.floor((19 * 1.47 - 1.0) * 100) / 100)

    def test_ratio_bounds_over_corners_either_order(self):
        a = (1.50, 0.01, 1.48, 1.53)
        b = (1.56, 0.01, 1.54, 1.62)
        for rec in ({"x": a, "y": b}, {"x": b, "y": a}):
            lo, hi = post_quiet.ratio_bounds(rec, 4.0)
            self.assertAlmostEqual(lo, 1.46)
            self.assertAlmostEqual(hi, 1.62)

    def test_recorded_limits_keep_the_band(self):
        # the written constants: the least ratio's part at L_hi and the greatest's at L_lo stay inside the band
        r_lo, r_hi = post_quiet.ratio_bounds()
        l_lo, l_hi = post_quiet.production_limits()
        e = post_quiet.READ_ERR_MV
        self.assertGreaterEqual((l_lo - e) / r_hi, 5.25)
        self.assertLessEqual((l_hi + e) / r_lo, 19.0)
        self.assertGreater(r_lo, 1.3)
        self.assertLess(r_hi, 1.8)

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

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            path = os.path.join(d, "quiet.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[1000] = lines[1000].replace("e", "#", 2)
            with open(path, "w") as f:
                f.writelines(lines)
            r = run_script("post_quiet.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_quiet.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("threshold_mv =", r.stdout)


if __name__ == "__main__":
    unittest.main()
