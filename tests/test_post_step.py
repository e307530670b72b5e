"""Tests of the supply-step measurement (benches/post_step.py)."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_step
from wrdata import MeasureError


def case(folder, pulses=(), bump=0.002, t_end=80e-6, bias_ok_at=16e-6):
    times = [k * 20e-9 for k in range(int(t_end / 20e-9) + 1)]
    wake = [1.8 if any(a <= t < b for a, b in pulses) else 0.0 for t in times]
    dd = [-0.010 + (bump if 40e-6 <= t < 41e-6 else 0.0) - (bump / 2 if 60e-6 <= t < 61e-6 else 0.0)
          for t in times]
    write_table(os.path.join(folder, "step.txt"), times,
                [[1.8] * len(times), wake, [1.8 if t > bias_ok_at else 0.0 for t in times], dd])


class PostStep(unittest.TestCase):
    def test_quiet(self):
        with tempfile.TemporaryDirectory() as d:
            case(d)
            got = figures(post_step, d)
        self.assertEqual(got["wake_edges"], 0)
        self.assertAlmostEqual(got["step_dd_mv"], 2.0, delta=0.01)

    def test_excursion_either_sign(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, bump=-0.006)
            got = figures(post_step, d)
        self.assertAlmostEqual(got["step_dd_mv"], 6.0, delta=0.01)

    def test_pulse_counts_two_edges(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, pulses=((40.5e-6, 41e-6), (20e-6, 21e-6)))
            got = figures(post_step, d)
        self.assertEqual(got["wake_edges"], 2)

    def test_short_run_refuses(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, t_end=50e-6)
            with self.assertRaises(MeasureError):
                figures(post_step, d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_step.py", d)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
