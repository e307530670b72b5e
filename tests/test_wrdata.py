"""Tests of the shared table reader and window mean (benches/wrdata.py)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from wrdata import MeasureError, mean_between, read_table  # noqa: E402


class MeanBetween(unittest.TestCase):
    def test_known_answer(self):
        t = [k * 1e-6 for k in range(11)]
        v = [2.0 * k for k in range(11)]
        # samples 2..6 us: 4, 6, 8, 10, 12 -> 8
        self.assertAlmostEqual(mean_between(t, v, 2e-6, 6e-6), 8.0)

    def test_window_edges_in_either_place(self):
        t = [k * 1e-6 for k in range(11)]
        v = [0.0] * 5 + [1.0] * 6
        self.assertAlmostEqual(mean_between(t, v, 0, 4e-6), 0.0)
        self.assertAlmostEqual(mean_between(t, v, 5e-6, 10e-6), 1.0)

    def test_too_few_samples_fail(self):
        t = [0.0, 1e-6, 2e-6, 3e-6]
        with self.assertRaises(MeasureError):
            mean_between(t, [1, 2, 3, 4], 1e-6, 2e-6)
        with self.assertRaises(MeasureError):
            mean_between(t, [1, 2, 3, 4], 5e-6, 6e-6)


class ReadTable(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_pairs(self):
        p = self.write(" 0 1 0 5\n 1e-6 2 1e-6 6\n")
        t, c = read_table(p, ["a", "b"])
        self.assertEqual(t, [0.0, 1e-6])
        self.assertEqual(c["a"], [1.0, 2.0])
        self.assertEqual(c["b"], [5.0, 6.0])

    def test_missing_garbled_short(self):
        with self.assertRaises(MeasureError):
            read_table("/nonexistent/table.txt", ["a"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" 0 1\n 1e-6 x\n"), ["a"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" 0 1 0\n 1e-6 2 1e-6\n"), ["a"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" 0 1\n"), ["a"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" 0 nan\n 1e-6 2\n"), ["a"])


if __name__ == "__main__":
    unittest.main()
