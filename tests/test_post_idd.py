"""Tests of the idle-current measurement (benches/post_idd.py)."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_idd
from wrdata import MeasureError


def case(folder, i_ua=110.0, bias_ok_at=15e-6, ripple_ua=0.0):
    times = [k * 50e-9 for k in range(1601)]
    cur = [(i_ua + (ripple_ua / 2 if k % 2 else -ripple_ua / 2)) * 1e-6 if t > 12e-6 else 1e-6
           for k, t in enumerate(times)]
    write_table(os.path.join(folder, "idd.txt"), times,
                [cur, [1.8] * len(times), [1.8 if t > bias_ok_at else 0.0 for t in times]])


class PostIdd(unittest.TestCase):
    def test_known_mean(self):
        for i in (110.0, 55.0):
            with tempfile.TemporaryDirectory() as d:
                case(d, i_ua=i, ripple_ua=2.0)
                got = figures(post_idd, d)
            self.assertAlmostEqual(got["idd_ua"], i, delta=0.1)
            self.assertAlmostEqual(got["idd_ripple_ua"], 2.0, delta=0.01)

    def test_not_idle_refuses(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, bias_ok_at=70e-6)
            with self.assertRaises(MeasureError):
                figures(post_idd, d)

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "idd.txt"), "w") as f:
                f.write("0 1 0 1.8 0\n1e-6 x 1e-6 1.8 1e-6 0\n")
            r = run_script("post_idd.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("idd_ua =", r.stdout)


if __name__ == "__main__":
    unittest.main()
