"""Tests of the slow-ramp measurement (benches/post_ramp.py) on synthetic tables."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_ramp
from wrdata import MeasureError

STEP = 0.1e-6


def supply(t, top=1.8, down_to=1.2):
    """0 to top in 200 us, held to 240 us, down to down_to at 340 us."""
    if t <= 200e-6:
        return top * t / 200e-6
    if t <= 240e-6:
        return top
    return top + (down_to - top) * min(t - 240e-6, 100e-6) / 100e-6


def case(folder, trip_up=1.47, trip_dn=1.40, top=1.8, down_to=1.2, pulses=(), chatter=False, t_end=340e-6,
         low_glitch=0.0):
    """bias_ok follows vdd once vdd passes trip_up on the way up, until vdd falls below trip_dn on the way down.
    pulses: wake high intervals; chatter: bias_ok drops for 1 us at 220 us; low_glitch: bias_ok = this fraction
    of vdd below 0.4 V (the outputs' leakage before the devices conduct)."""
    times = [k * STEP for k in range(int(round(t_end / STEP)) + 1)]
    vdd = [supply(t, top, down_to) for t in times]
    ok, state = [], False
    for t, v in zip(times, vdd):
        if t <= 240e-6 and v >= trip_up:
            state = True
        if t > 240e-6 and v < trip_dn:
            state = False
        high = state and not (chatter and 220e-6 <= t < 221e-6)
        ok.append(v if high else (low_glitch * v if v < 0.4 else 0.0))
    wake = [v if any(a <= t < b for a, b in pulses) else 0.0 for t, v in zip(times, vdd)]
    write_table(os.path.join(folder, "ramp.txt"), times, [vdd, ok, wake])


class PostRamp(unittest.TestCase):
    def test_known_levels(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_ramp, d)
        self.assertAlmostEqual(got["vdd_at_ok_v"], 1.47, delta=0.002)
        self.assertAlmostEqual(got["vdd_at_drop_v"], 1.40, delta=0.002)
        self.assertAlmostEqual(got["ok_hyst_mv"], 70, delta=3)
        self.assertEqual(got["wake_edges"], 0)

    def test_low_trip_reads_low(self):
        # a detector that trips at half the level reads so (a factor of 2), not at a fixed logic level
        with tempfile.TemporaryDirectory() as d:
            case(d, trip_up=0.735, trip_dn=0.70, down_to=0.6)
            got = figures(post_ramp, d)
        self.assertAlmostEqual(got["vdd_at_ok_v"], 0.735, delta=0.002)
        self.assertAlmostEqual(got["vdd_at_drop_v"], 0.70, delta=0.002)

    def test_trips_not_swapped(self):
        # up and down read from their own edges: unequal trips in both orders
        with tempfile.TemporaryDirectory() as d:
            case(d, trip_up=1.40, trip_dn=1.50)
            got = figures(post_ramp, d)
        self.assertAlmostEqual(got["vdd_at_ok_v"], 1.40, delta=0.002)
        self.assertAlmostEqual(got["vdd_at_drop_v"], 1.50, delta=0.002)
        self.assertAlmostEqual(got["ok_hyst_mv"], -100, delta=3)

    def test_leakage_at_low_supply_not_counted(self):
        # 10% of a supply under 0.4 V is not a logic high
        with tempfile.TemporaryDirectory() as d:
            case(d, low_glitch=0.1)
            got = figures(post_ramp, d)
        self.assertAlmostEqual(got["vdd_at_ok_v"], 1.47, delta=0.002)

    def test_high_at_low_supply_refused(self):
        # bias_ok following a supply under 0.4 V counts as high there: it then rises twice (at 0.2 V, where
        # judging starts, and again at the trip), which gives no single level
        with tempfile.TemporaryDirectory() as d:
            case(d, low_glitch=1.0)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_wake_pulses_counted(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, pulses=((100e-6, 101e-6), (230e-6, 231e-6)))
            got = figures(post_ramp, d)
        self.assertEqual(got["wake_edges"], 4)

    def test_chatter_refused(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, chatter=True)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_never_rises_refused(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, trip_up=1.9)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_no_ramp_down_refused(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, t_end=240e-6)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_never_falls_refused(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, trip_dn=1.0)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_low_supply_refused(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, top=1.2, trip_up=1.0, trip_dn=0.9, down_to=0.8)
            with self.assertRaises(MeasureError):
                figures(post_ramp, d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_ramp.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("vdd_at_ok_v", r.stdout)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            path = os.path.join(d, "ramp.txt")
            with open(path) as f:
                lines = f.read().split("\n")
            lines[500] = lines[500].replace("e", "x", 1)
            with open(path, "w") as f:
                f.write("\n".join(lines))
            r = run_script("post_ramp.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
