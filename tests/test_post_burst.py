"""Tests of the burst measurement (benches/post_burst.py) on synthetic waveforms with known answers."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_burst
from wrdata import MeasureError

VDD = 1.8
DT = 10e-9
T_END = 72e-6
TB, TBIT = 25e-6, 10e-6


def pwl(t, pts):
    """Piecewise-linear value at t through [(t, v)]."""
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def frame_waves(times, word_out, read_at=70e-6, write_at=20e-6, write_word=0x4008):
    """tclk, tcs_n, tsi, tso of a write frame and a read frame (tso shifts word_out MSB first)."""
    tclk, tcs, tsi, tso = [], [], [], []
    for t in times:
        clk = 0.0
        if 19e-6 <= t <= 76e-6:
            ph = (t - 19e-6) % 100e-9
            clk = VDD if 25e-9 <= ph < 75e-9 else 0.0
        cs, di, do = VDD, 0.0, 0.0
        for start, word, is_read in ((write_at, write_word, False), (read_at, 0x8000, True)):
            # frame: tcs_n low from start to start + 1.6 us; bit k on tsi/tso during [start + k*100 ns, +100 ns)
            if start <= t < start + 1.6e-6:
                cs = 0.0
                k = int((t - start) / 100e-9)
                di = VDD * ((word >> (15 - k)) & 1)
                if is_read:
                    do = VDD * ((word_out >> (15 - k)) & 1)
        tclk.append(clk)
        tcs.append(cs)
        tsi.append(di)
        tso.append(do)
    return tclk, tcs, tsi, tso


def lagged(times, bits, rise_lag, fall_lag):
    """A wake line that follows bits (from TB, TBIT each) with its rising edges rise_lag and its falling edges
    fall_lag late."""
    edges, prev = [], 0
    for k, b in enumerate(list(bits) + [0]):
        if b != prev:
            edges.append(TB + k * TBIT + (rise_lag if b else fall_lag))
        prev = b
    return [VDD if sum(1 for e in edges if e <= t) % 2 else 0.0 for t in times]


def case(folder, wake_bits=(1, 0, 1, 1), count=2, env_bits=(1, 0, 1, 1), det=(-0.010, 0.004), garble=False,
         wake_level=None, rise_lag=1e-6, fall_lag=1e-6, valid_pulses=(), osc_at=TB + 1.2e-6):
    n = int(T_END / DT) + 1
    times = [k * DT for k in range(n)]
    env = [float(env_bits[int((t - TB) / TBIT)]) if TB <= t < TB + 4 * TBIT else 0.0 for t in times]
    wake = lagged(times, wake_bits, rise_lag, fall_lag)   # wake follows each bit, 1 us late unless told
    if wake_level is not None:
        wake = [wake_level if abs(t - (TB + 8e-6)) < 1e-6 else w for t, w in zip(times, wake)]
    dd = [det[1] if TB + 1e-6 <= t < TB + TBIT else det[0] for t in times]
    tclk, tcs, tsi, tso = frame_waves(times, 0xA000 | (1 << 13) | count)
    vdd = [VDD] * n
    valid = [VDD if any(a <= t < b for a, b in valid_pulses) else 0.0 for t in times]
    osc_en = [VDD if osc_at is not None and t >= osc_at else 0.0 for t in times]
    write_table(os.path.join(folder, "burst.txt"), times, [vdd, wake, tclk, tcs, tsi, tso, env, dd, valid, osc_en])
    if garble:
        with open(os.path.join(folder, "burst.txt"), "a") as f:
            f.write("0.1 1 0.1 nope\n")


class PostBurst(unittest.TestCase):
    def test_clean_burst(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_burst, d)
        self.assertEqual(got["bit_errors"], 0)
        self.assertEqual(got["count"], 2)
        self.assertEqual(got["count_error"], 0)
        self.assertAlmostEqual(got["det_swing_mv"], 14.0, delta=0.01)
        self.assertAlmostEqual(got["swing_over_x"], 1.4, delta=0.001)

    def test_margin_follows_x(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, det=(-0.020, -0.006))
            got = figures(post_burst, d)
        self.assertAlmostEqual(got["swing_over_x"], 0.7, delta=0.001)

    def test_no_imbalance_refuses(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, det=(0.001, 0.015))
            with self.assertRaises(MeasureError):
                figures(post_burst, d)

    def test_each_wrong_bit_counts(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_bits=(1, 1, 1, 0))
            got = figures(post_burst, d)
        self.assertEqual(got["bit_errors"], 2)

    def test_level_between_rails_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_level=0.9)
            got = figures(post_burst, d)
        self.assertEqual(got["bit_errors"], 1)

    def test_count_error_both_ways(self):
        for count, err in ((4, 2), (1, 1), (0, 2)):
            with tempfile.TemporaryDirectory() as d:
                case(d, count=count)
                got = figures(post_burst, d)
            self.assertEqual((got["count"], got["count_error"]), (count, err))

    def test_swing_sign(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, det=(-0.010, -0.024))
            got = figures(post_burst, d)
        self.assertAlmostEqual(got["det_swing_mv"], -14.0, delta=0.01)
        self.assertAlmostEqual(got["swing_over_x"], -1.4, delta=0.001)

    def test_wrong_pattern_sent_refuses(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, env_bits=(1, 1, 1, 1))
            with self.assertRaises(MeasureError):
                figures(post_burst, d)

    def test_wake_interval_error(self):
        # rising edges 1.7 us and falling edges 0.7 us late: each high run 1 us short, each low run 1 us long
        with tempfile.TemporaryDirectory() as d:
            case(d, rise_lag=1.7e-6, fall_lag=0.7e-6)
            got = figures(post_burst, d)
        self.assertAlmostEqual(got["wake_interval_err_us"], 1.0, delta=0.02)
        self.assertAlmostEqual(got["wake_lag_rise_us"], 1.7, delta=0.02)
        self.assertAlmostEqual(got["wake_lag_fall_us"], 0.7, delta=0.02)

    def test_wake_interval_error_other_order(self):
        # the lags swapped: high runs 0.8 us long; the lags follow their own edges
        with tempfile.TemporaryDirectory() as d:
            case(d, rise_lag=0.5e-6, fall_lag=1.3e-6)
            got = figures(post_burst, d)
        self.assertAlmostEqual(got["wake_interval_err_us"], 0.8, delta=0.02)
        self.assertAlmostEqual(got["wake_lag_rise_us"], 0.5, delta=0.02)
        self.assertAlmostEqual(got["wake_lag_fall_us"], 1.3, delta=0.02)

    def test_equal_lags_no_interval_error(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_burst, d)
        self.assertLess(got["wake_interval_err_us"], 0.02)

    def test_missing_wake_edge_gives_no_interval_figure(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_bits=(1, 1, 1, 1))
            got = figures(post_burst, d)
        self.assertNotIn("wake_interval_err_us", got)
        self.assertEqual(got["bit_errors"], 1)

    def test_mode_figures(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_burst, d)
        self.assertEqual((got["valid_edges"], got["osc_started"]), (0, 1))

    def test_each_valid_rise_counts(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, valid_pulses=((40e-6, 41e-6), (50e-6, 60e-6)))
            got = figures(post_burst, d)
        self.assertEqual(got["valid_edges"], 2)

    def test_oscillator_not_started(self):
        # osc_en never rises, or rose before the burst (not started by it)
        for at in (None, TB - 5e-6):
            with tempfile.TemporaryDirectory() as d:
                case(d, osc_at=at)
                got = figures(post_burst, d)
            self.assertEqual(got["osc_started"], 0)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, garble=True)
            r = run_script("post_burst.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("bit_errors =", r.stdout)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_burst.py", d)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
