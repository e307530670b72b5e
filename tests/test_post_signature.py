"""Tests of the signature measurement (benches/post_signature.py) on synthetic waveforms with known answers."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_signature
from wrdata import MeasureError

VDD = 1.8
DT = 20e-9
T_END = 340e-6
TB, TCHIP = 25e-6, 10e-6
CHIPS = post_signature.CHIPS


def level_from(edges, times):
    """A 0/VDD line that toggles at each time in edges (starting low)."""
    return [VDD if sum(1 for e in edges if e <= t) % 2 else 0.0 for t in times]


def case(folder, chips=CHIPS, rise_lag=1.0e-6, fall_lag=1.2e-6, valid_at=(328e-6,), osc_at=TB + 1.1e-6,
         drop_wake_edge=False):
    n = int(T_END / DT) + 1
    times = [k * DT for k in range(n)]
    env_edges, wake_edges, prev = [], [], "0"
    for k, c in enumerate(chips + "0"):
        if c != prev:
            env_edges.append(TB + k * TCHIP)
            wake_edges.append(TB + k * TCHIP + (rise_lag if c == "1" else fall_lag))
        prev = c
    if drop_wake_edge:
        wake_edges = wake_edges[:5] + wake_edges[7:]    # two edges gone: a missed chip
    env = [1.0 if v else 0.0 for v in level_from(env_edges, times)]
    wake = level_from(wake_edges, times)
    valid = [VDD if any(t >= a for a in valid_at) else 0.0 for t in times]
    if len(valid_at) > 1:   # pulses: high from each time for 2 us
        valid = [VDD if any(a <= t < a + 2e-6 for a in valid_at) else 0.0 for t in times]
    osc = [VDD if osc_at is not None and t >= osc_at else 0.0 for t in times]
    write_table(os.path.join(folder, "signature.txt"), times, [[VDD] * n, wake, env, valid, osc])


class PostSignature(unittest.TestCase):
    def test_signature_detected(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_signature, d)
        self.assertEqual(got["valid_edges"], 1)
        self.assertAlmostEqual(got["valid_after_end_us"], 3.0, delta=0.05)   # end at 325 us, rise at 328 us
        self.assertAlmostEqual(got["wake_interval_err_us"], 0.2, delta=0.03)
        self.assertEqual(got["osc_started"], 1)

    def test_interval_error_other_order(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, rise_lag=1.7e-6, fall_lag=0.7e-6)
            got = figures(post_signature, d)
        self.assertAlmostEqual(got["wake_interval_err_us"], 1.0, delta=0.03)

    def test_no_valid(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, valid_at=())
            got = figures(post_signature, d)
        self.assertEqual(got["valid_edges"], 0)
        self.assertNotIn("valid_after_end_us", got)

    def test_each_valid_rise_counts(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, valid_at=(200e-6, 330e-6))
            got = figures(post_signature, d)
        self.assertEqual(got["valid_edges"], 2)
        self.assertAlmostEqual(got["valid_after_end_us"], 5.0, delta=0.05)

    def test_missed_chip_gives_no_interval_figure(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, drop_wake_edge=True)
            got = figures(post_signature, d)
        self.assertNotIn("wake_interval_err_us", got)

    def test_oscillator_not_started(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, osc_at=None)
            got = figures(post_signature, d)
        self.assertEqual(got["osc_started"], 0)

    def test_wrong_signature_refuses(self):
        bad = CHIPS[:10] + ("0" if CHIPS[10] == "1" else "1") + CHIPS[11:]
        with tempfile.TemporaryDirectory() as d:
            case(d, chips=bad)
            with self.assertRaises(MeasureError):
                figures(post_signature, d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_signature.py", d)
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            with open(os.path.join(d, "signature.txt"), "a") as f:
                f.write("0.1 nope\n")
            r = run_script("post_signature.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("valid_edges =", r.stdout)


if __name__ == "__main__":
    unittest.main()
