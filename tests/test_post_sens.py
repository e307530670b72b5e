"""Tests of the sens measurement (benches/post_sens.py) on tables with known answers."""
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
import post_sens  # noqa: E402
from wrdata import MeasureError  # noqa: E402

IDLE = -10e-3


def pdb_at(t, start=-46.0):
    """The deck's power profile in dBm (-200 = off): the tone, then a 0.15 dB/us ramp from start."""
    us = t * 1e6
    if 24 < us <= 28:
        return -43.0
    if 32 < us <= 52:
        return start + 0.15 * (us - 32)
    return -200.0


def write_case(folder, swing=14e-3, trip=10.4e-3, sign=1, wake_early=False, never=False, garble=False,
               start=-46.0, ripple=0.0, stop_after=None):
    """A square-law detector: dd - idle = swing 10^((P + 43) / 10); wake is high while that reaches trip."""
    edge = None
    with open(os.path.join(folder, "sens.txt"), "w") as f:
        for k in range(0, 5301):
            t = k * 10e-9
            p = pdb_at(t, start)
            rel = sign * swing * 10 ** ((p + 43) / 10)
            # the carrier's residue on det_out, sampled every 10 ns
            dd = IDLE + rel + ripple * math.sin(2 * math.pi * 433.92e6 * t)
            high = (rel >= trip and not never) or (wake_early and 31e-6 <= t <= 33e-6)
            wake = 1.8 if high else 0.0
            f.write(f" {t:.8e} 1.8 {t:.8e} {wake} {t:.8e} {p:.6f} {t:.8e} {dd:.8e}\n")
            if stop_after is not None and high and t > 32e-6:
                edge = t if edge is None else edge
                if t >= edge + stop_after:
                    break
        if garble:
            f.write(" 5.4e-05 1.8 5.4e-05 x 5.4e-05 0 5.4e-05 0\n")


class PostSens(unittest.TestCase):
    def run_main(self, folder):
        old = sys.stdout
        try:
            sys.stdout = io.StringIO()
            post_sens.main(folder)
            lines = sys.stdout.getvalue().splitlines()
        finally:
            sys.stdout = old
        return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if " = " in l}

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            got = self.run_main(d)
        self.assertAlmostEqual(got["swing_mv"], 14.0, delta=0.01)
        # wake rises where 14 mV 10^((P + 43) / 10) = 10.4 mV: P = -44.29 dBm
        self.assertAlmostEqual(got["threshold_dbm"], -43 + 10 * math.log10(10.4 / 14), delta=0.01)
        self.assertAlmostEqual(got["trip_mv"], 10.4, delta=0.02)
        self.assertAlmostEqual(got["swing_over_trip"], 14 / 10.4, delta=0.005)
        self.assertAlmostEqual(got["margin_db"], -10 * math.log10(10.4 / 14), delta=0.01)

    def test_carrier_residue_does_not_move_the_trip(self):
        # +-0.5 mV of carrier on det_out: one sample at the edge could read up to 0.5 mV off
        with tempfile.TemporaryDirectory() as d:
            write_case(d, ripple=0.5e-3)
            got = self.run_main(d)
        self.assertAlmostEqual(got["trip_mv"], 10.4, delta=0.05)
        self.assertAlmostEqual(got["swing_mv"], 14.0, delta=0.05)

    def test_halved_swing_halves_the_ratio(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, swing=7e-3, trip=5.2e-3)
            got = self.run_main(d)
        self.assertAlmostEqual(got["swing_mv"], 7.0, delta=0.01)
        self.assertAlmostEqual(got["swing_over_trip"], 14 / 10.4, delta=0.005)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, trip=10.4e-3 * 2 / 1.2, start=-44.0)
            got = self.run_main(d)
        self.assertAlmostEqual(got["swing_over_trip"], 14 / (10.4 * 2 / 1.2), delta=0.005)

    def test_a_falling_detector_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, sign=-1, never=True)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_wake_high_at_ramp_start_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, wake_early=True)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_a_ramp_that_starts_above_the_threshold_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, start=-44.0)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_run_stopped_after_the_edge_gives_the_same_answer(self):
        # the deck stops the run 0.5 us after wake's edge on the ramp
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            full = self.run_main(d)
            write_case(d, stop_after=0.5e-6)
            stopped = self.run_main(d)
        self.assertEqual(full, stopped)

    def test_run_stopped_inside_the_trip_window_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, stop_after=0.05e-6)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_no_wake_on_the_ramp_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, never=True)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_garbled_table_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, garble=True)
            with self.assertRaises(MeasureError):
                self.run_main(d)

    def test_missing_file_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, os.path.join(BENCHES, "post_sens.py")], cwd=d,
                               capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=d))
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("swing_over_trip =", r.stdout)


if __name__ == "__main__":
    unittest.main()
