"""Tests of the S11 measurement (benches/post_s11.py) on port voltages with known reflections."""
import math
import os
import tempfile
import unittest

from posthelp import figures, run_script
import post_s11
from wrdata import MeasureError


def case(folder, z_of_f, f0=380e6, f1=490e6, n=23):
    with open(os.path.join(folder, "s11.txt"), "w") as f:
        for k in range(n):
            fr = f0 + (f1 - f0) * k / (n - 1)
            z = z_of_f(fr)
            v = 2 * z / (z + 50)          # 2 V EMF behind 50 ohm
            f.write(f" {fr:.8e} {v.real:.9e} {v.imag:.9e}\n")


class PostS11(unittest.TestCase):
    def test_known_reflections(self):
        # 100 ohm: gamma 1/3 = -9.54 dB; 25 ohm: gamma -1/3, the same magnitude; 60 ohm: 1/11 = -20.83 dB
        for z, want in ((100.0, -9.542), (25.0, -9.542), (60.0, -20.828)):
            with tempfile.TemporaryDirectory() as d:
                case(d, lambda f, z=z: complex(z, 0))
                got = figures(post_s11, d)
            self.assertAlmostEqual(got["s11_db"], want, delta=0.01)

    def test_reactive_mismatch(self):
        # 50 + j50: |gamma| = |j50 / (100 + j50)| = 0.447 -> -6.99 dB
        with tempfile.TemporaryDirectory() as d:
            case(d, lambda f: complex(50, 50))
            got = figures(post_s11, d)
        self.assertAlmostEqual(got["s11_db"], -6.99, delta=0.01)

    def test_band_takes_worst(self):
        # matched at the carrier, worse away from it: the band figure must be the worse one
        with tempfile.TemporaryDirectory() as d:
            case(d, lambda f: complex(50 + 2000 * abs(f - 433.92e6) / 433.92e6 * 10, 0))
            got = figures(post_s11, d)
        self.assertLess(got["s11_db"], got["s11_band_db"])

    def test_sweep_missing_carrier_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, lambda f: complex(50, 10), f0=300e6, f1=400e6)
            with self.assertRaises(MeasureError):
                figures(post_s11, d)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_s11.py", d)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
