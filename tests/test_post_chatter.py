"""Tests of the chatter measurement (benches/post_chatter.py): rising wake edges per slow crossing."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_chatter
from wrdata import MeasureError

VDD = 1.8
DT = 50e-9
APPROACH = 165e-6      # post_chatter.RAMP_START
LATCH = 200e-6         # the approach's edge (0.5 us before the latch, as the deck holds it)
UP, LO = 2.5e-3, 3.0e-3
PERIOD = 100e-6        # the triangle's period in these tables (the deck's is longer)


def tri_at(t):
    """The deck's triangle: 0 at the latch, falling first; its cycle count (bottoms passed)."""
    if t < LATCH:
        return 0.0, 0
    x = (t - LATCH + UP / (2 * (LO + UP) / PERIOD)) / PERIOD
    frac = x - int(x)
    return UP - (LO + UP) * (1 - abs(2 * frac - 1)), int(x + 0.5)


def case(folder, pulses_per_cycle=(1,) * post_chatter.CYCLES, cycles=post_chatter.CYCLES, approach_pulses=1,
         bottom_high=None, glitch=False, wake_at_start=False, vdd=VDD, noise=1e-3, bb_noise=8e-3,
         drop_column=None):
    """wake follows the triangle: in cycle k it rises where tri passes +0.4 mV going up and falls where it
    passes -0.4 mV going down, with pulses_per_cycle[k] - 1 extra 1 us pulses in the 8 us before that rise
    (0 gives a cycle with no edge). bottom_high = k holds wake high across cycle k's closing bottom; glitch
    adds a pulse to 0.4 vdd (not an edge) in cycle 1. The baseband's output is 50 times the triangle with a
    square wave of bb_noise (1 us period) on it."""
    slope = 2 * (LO + UP) / PERIOD
    first_bottom = LATCH + LO / slope
    t_end = first_bottom + cycles * PERIOD + 2e-6
    n = int(t_end / DT) + 1
    times = [k * DT for k in range(n)]
    wake, tri, cyc, nz, bb = [], [], [], [], []
    for t in times:
        v, k = tri_at(t)
        k = min(k, cycles + 1)
        w = 0.0
        if approach_pulses and LATCH - 0.5e-6 <= t < first_bottom and v > -0.4e-3:
            w = vdd
        if wake_at_start and APPROACH - 1e-6 <= t <= APPROACH + 1e-6:
            w = vdd
        if 1 <= k <= cycles:
            start = first_bottom + (k - 1) * PERIOD
            n_edges = pulses_per_cycle[k - 1]
            rise = start + (LO + 0.4e-3) / slope
            fall = start + PERIOD / 2 + (UP + 0.4e-3) / slope
            if n_edges >= 1 and rise <= t < fall:
                w = vdd
            for j in range(max(0, n_edges - 1)):
                a = rise - 8e-6 + 2.5e-6 * j
                if a <= t < a + 1e-6:
                    w = vdd
            if glitch and k == 1 and rise - 20e-6 <= t < rise - 19e-6:
                w = 0.4 * vdd
            if bottom_high == k and abs(t - (start + PERIOD)) < 2e-6:
                w = vdd
        wake.append(w)
        tri.append(v)
        cyc.append(float(k))
        bb.append(50 * v + bb_noise * (1 if int(t / 0.5e-6) % 2 else -1))
        nz.append(noise * (1 if int(t / 100e-9) % 2 else -1) if t >= 160e-6 else 0.0)
    cols = {"vdd": [vdd] * n, "wake": wake, "dd": [0.0] * n, "atest": [1.4 + x for x in tri], "tri": tri,
            "cyc": cyc, "nz": nz, "bb": bb}
    names = [c for c in post_chatter.NAMES if c != drop_column]
    write_table(os.path.join(folder, "chatter.txt"), times, [cols[c] for c in names])


class PostChatter(unittest.TestCase):
    def test_one_edge_each(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_chatter, d)
        self.assertEqual(got["edges_per_crossing_max"], 1)
        self.assertEqual(got["edges_per_crossing_min"], 1)
        self.assertEqual(got["crossings"], 2)
        self.assertEqual(got["extra_edges"], 0)
        self.assertEqual(got["approach_edges"], 1)
        self.assertAlmostEqual(got["noise_gate_mv_rms"], 1.0, delta=1e-3)
        self.assertAlmostEqual(got["bb_noise_mv_rms"], 8.0, delta=0.3)

    def test_baseband_noise_scales(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, bb_noise=3e-3)
            got = figures(post_chatter, d)
        self.assertAlmostEqual(got["bb_noise_mv_rms"], 3.0, delta=0.15)

    def test_worst_in_both_orders(self):
        # 1, 3 and 3, 1 edges: max 3, min 1 whichever cycle holds them; extra = 2
        for pulses in ((1, 3), (3, 1)):
            with tempfile.TemporaryDirectory() as d:
                case(d, pulses_per_cycle=pulses)
                got = figures(post_chatter, d)
            self.assertEqual(got["edges_per_crossing_max"], 3, pulses)
            self.assertEqual(got["edges_per_crossing_min"], 1, pulses)
            self.assertEqual(got["extra_edges"], 2, pulses)

    def test_crossing_without_wake(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, pulses_per_cycle=(2, 0))
            got = figures(post_chatter, d)
        self.assertEqual(got["edges_per_crossing_max"], 2)
        self.assertEqual(got["edges_per_crossing_min"], 0)

    def test_pulse_under_half_supply_is_no_edge(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, glitch=True)
            got = figures(post_chatter, d)
        self.assertEqual(got["edges_per_crossing_max"], 1)

    def test_margins_in_force_terms(self):
        # the last rise at tri = +0.4 mV, the top at +2.5 mV; the last fall at -0.4 mV, the bottom at -3 mV
        with tempfile.TemporaryDirectory() as d:
            case(d, pulses_per_cycle=(3, 1))
            got = figures(post_chatter, d)
        self.assertAlmostEqual(got["rise_margin_gate_mv"], 2.1, delta=0.01)
        self.assertAlmostEqual(got["fall_margin_gate_mv"], 2.6, delta=0.01)

    def test_wake_high_at_a_bottom_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, bottom_high=2)
            r = run_script("post_chatter.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_too_few_cycles_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, cycles=post_chatter.CYCLES - 1)
            with self.assertRaises(MeasureError):
                figures(post_chatter, d)

    def test_wake_high_at_approach_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_at_start=True)
            with self.assertRaises(MeasureError):
                figures(post_chatter, d)

    def test_low_supply_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, vdd=0.6)
            with self.assertRaises(MeasureError):
                figures(post_chatter, d)

    def test_no_noise_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, noise=0.0)
            with self.assertRaises(MeasureError):
                figures(post_chatter, d)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drop_column="cyc")
            r = run_script("post_chatter.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            path = os.path.join(d, "chatter.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[3000] = lines[3000].replace("e", "#", 2)
            with open(path, "w") as f:
                f.writelines(lines)
            r = run_script("post_chatter.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_chatter.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
