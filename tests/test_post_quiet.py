"""Tests of the quiet measurement (benches/post_quiet.py): false-wake count and the threshold."""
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
