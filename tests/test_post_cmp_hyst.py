"""Tests of benches/post_cmp_hyst.py on synthetic wrdata tables written into a temporary run folder.

The synthetic comparator has trips at +TRIP and -TRIP (V, at its input, relative to inn); its input is a
triangle like the bench's; wake follows its state while en is high. Edges that en causes are linear ramps of
known length on a fine time grid; the comparator's own edges fall between two 0.5 us samples.
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_cmp_hyst.py")

VDD = 1.8
TRIP = 0.020      # V at the comparator input
GAIN = 80.0       # baseband gain, so the detector-referred hysteresis is 2 TRIP / GAIN
STEP = 0.5e-6
MS = 1e-3


def tri(t):
    """The bench's triangle on the comparator input: -0.15 V at 0, +0.15 V at 1 ms, period 2 ms."""
    p = (t % (2 * MS)) / MS
    return 0.15 * (-1 + 2 * p if p <= 1 else 3 - 2 * p)


def synth(en_edges, ramps, vdd=VDD, t_end=6 * MS, x=tri):
    """Columns for post_cmp_hyst: en_edges is [(time, level 0/1)] after en = 0 at t = 0; ramps gives, per en
    edge in order, the duration (0 to 100%) of the wake edge that it causes."""
    grid = {round(k * STEP, 12) for k in range(int(t_end / STEP) + 1)}
    for te, _ in en_edges:
        grid |= {round(te + k * 1e-9, 12) for k in range(0, 400)}
    t = sorted(grid)

    def en_at(ti):
        level = 0
        for te, lv in en_edges:
            if ti >= te:
                level = lv
        return level

    state, states = 0, []
    for ti in t:
        v = x(ti)
        if state == 0 and v > TRIP:
            state = 1
        elif state == 1 and v < -TRIP:
            state = 0
        states.append(state)
    wake = []
    for ti, s in zip(t, states):
        level = s if en_at(ti) else 0
        w = vdd * level
        for (te, lv), dur in zip(en_edges, ramps):
            if te <= ti < te + dur and s:
                frac = (ti - te) / dur
                w = vdd * (frac if lv else 1 - frac)
        wake.append(w)
    cols = {
        "bin_p": [0.75 + x(ti) / GAIN for ti in t], "bin_n": [0.75] * len(t),
        "inp": [0.9 + x(ti) for ti in t], "inn": [0.9] * len(t),
        "wake": wake, "en": [vdd * en_at(ti) for ti in t],
    }
    return t, cols


def text_of(t, cols):
    names = ["bin_p", "bin_n", "inp", "inn", "wake", "en"]
    return "".join(" ".join(f"{ti:.12e} {cols[n][k]:.9e}" for n in names) + "\n" for k, ti in enumerate(t))


BENCH_EN = [(2 * MS, 1), (5 * MS, 0), (5.25 * MS, 1)]


class PostCmpHyst(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "cmp_hyst.txt"), "w") as f:
                    f.write(text)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            done = subprocess.run([sys.executable, POST], cwd=folder, env=env, capture_output=True, text=True)
        figs = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figs[name.strip()] = float(value)
        return done.returncode, figs, done.stderr

    def test_known_trips_and_edges(self):
        # wake falls over 25 ns when en falls at 5 ms (10-90%: 20 ns), rises over 50 ns at 5.25 ms (40 ns).
        rc, f, err = self.run_post(text_of(*synth(BENCH_EN, [0, 25e-9, 50e-9])))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["trip_up_mv"], 20.0, delta=0.3)
        self.assertAlmostEqual(f["trip_dn_mv"], -20.0, delta=0.3)
        self.assertAlmostEqual(f["hyst_mv"], 40.0, delta=0.5)
        self.assertAlmostEqual(f["hyst_det_mv"], 40.0 / GAIN, delta=0.01)
        self.assertEqual(f["en_hold_edges"], 0)
        self.assertAlmostEqual(f["wake_fall_ns"], 20.0, delta=1.0)
        self.assertAlmostEqual(f["wake_rise_ns"], 40.0, delta=1.0)

    def test_wider_hysteresis_reads_wider(self):
        # Twice the trip levels: the figures double (a factor of 2 is caught).
        global TRIP
        old, TRIP = TRIP, 2 * TRIP
        try:
            rc, f, err = self.run_post(text_of(*synth(BENCH_EN, [0, 25e-9, 50e-9])))
        finally:
            TRIP = old
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["hyst_mv"], 80.0, delta=0.5)
        self.assertAlmostEqual(f["trip_up_mv"], 40.0, delta=0.3)

    def test_slowest_edge_in_both_orders(self):
        # Two en-driven rising edges of unequal length, in both orders: the slower one is reported.
        en = [(2 * MS, 1), (4.95 * MS, 0), (5.0 * MS, 1), (5.1 * MS, 0), (5.2 * MS, 1)]
        for r1, r2 in ((30e-9, 60e-9), (60e-9, 30e-9)):
            rc, f, err = self.run_post(text_of(*synth(en, [0, 20e-9, r1, 20e-9, r2])))
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(f["wake_rise_ns"], 48.0, delta=1.0)
            self.assertEqual(f["en_hold_edges"], 0)

    def test_broken_hold_is_counted(self):
        # wake goes high while en is low: once in 0-2 ms (an edge), once in 5-5.25 ms after en's fall has
        # taken it down (found high again): two episodes.
        t, cols = synth(BENCH_EN, [0, 25e-9, 50e-9])
        wake = [VDD if (0.5 * MS <= ti < 1.6 * MS or 5.1 * MS <= ti < 5.2 * MS) else w
                for ti, w in zip(t, cols["wake"])]
        rc, f, err = self.run_post(text_of(t, dict(cols, wake=wake)))
        self.assertEqual(rc, 0, err)
        self.assertEqual(f["en_hold_edges"], 2)

    def test_swapped_input_reads_negative(self):
        # The comparator's input taken the other way round: trip_up comes out negative, so a swap shows.
        t, cols = synth(BENCH_EN, [0, 25e-9, 50e-9])
        cols = dict(cols, inp=cols["inn"], inn=cols["inp"])
        rc, f, err = self.run_post(text_of(t, cols))
        self.assertEqual(rc, 0, err)
        self.assertLess(f["trip_up_mv"], 0)
        self.assertGreater(f["trip_dn_mv"], 0)
        self.assertLess(f["hyst_mv"], 0)

    def test_no_comparator_edge_fails(self):
        rc, _, _ = self.run_post(text_of(*synth(BENCH_EN, [0, 25e-9, 50e-9], x=lambda t: -0.1)))
        self.assertNotEqual(rc, 0)

    def test_missing_file_fails(self):
        rc, _, _ = self.run_post(None)
        self.assertNotEqual(rc, 0)

    def test_garbled_line_fails(self):
        lines = text_of(*synth(BENCH_EN, [0, 25e-9, 50e-9])).split("\n")
        lines[100] = lines[100][: len(lines[100]) // 2]
        rc, _, _ = self.run_post("\n".join(lines))
        self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
