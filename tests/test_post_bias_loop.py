"""Tests of benches/post_bias_loop.py on synthetic complex wrdata tables written into a temporary run folder."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_bias_loop.py")

I_CORE = 3.5e-6


def freqs():
    """1 kHz to 10 GHz, 20 points a decade, as the bench sweeps."""
    return [1e3 * 10 ** (k / 20) for k in range(141)]


def table(loop, icore=I_CORE, istart=25e-12):
    rows = []
    for f in freqs():
        t = loop(f)
        rows.append(f"{f:.10e} {t.real:.10e} {t.imag:.10e} {f:.10e} {icore:.10e} 0.0 {f:.10e} {istart:.10e} 0.0")
    return "\n".join(rows) + "\n"


def single_pole(f, t0=0.35, fp=1e6):
    return t0 / (1 + 1j * f / fp)


def resonant(f, t0=0.2, f0=10e6, q=3.0):
    """A second-order loop whose |T| peaks near f0 at about t0 * q, far above both ends of the sweep."""
    s = 1j * f / f0
    return t0 / (1 + s / q + s * s)


class PostBiasLoop(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "bias_loop.txt"), "w") as f:
                    f.write(text)
            done = subprocess.run([sys.executable, POST], cwd=folder, capture_output=True, text=True,
                                  env={**os.environ, "SIGNOFF_DIR": folder})
        figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
        return done.returncode, figures, done.stderr

    def assert_refused(self, text, words):
        code, figures, err = self.run_post(text)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(words, err)

    def test_single_pole(self):
        # |T| is largest at the first point: 0.35 / |1 + j 1e-3| -> -9.118 dB
        code, f, err = self.run_post(table(single_pole))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["peak_gain_db"], 20 * math.log10(0.35), delta=0.01)

    def test_peak_in_the_middle(self):
        # peak |T| = t0 q / sqrt(1 - 1 / (4 q^2)) = 0.6 / 0.9860 -> -4.32 dB, at 9.7 MHz; ends are -14 dB and below
        expected = 20 * math.log10(max(abs(resonant(f)) for f in freqs()))
        code, f, err = self.run_post(table(resonant))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["peak_gain_db"], expected, delta=0.01)
        self.assertGreater(f["peak_gain_db"], 20 * math.log10(0.2) + 5)

    def test_largest_at_either_end(self):
        # a rising loop peaks at the last point, a falling one at the first: both orders
        def rising(f):
            return 0.1 + 0.4 * f / 1e10
        def falling(f):
            return 0.5 - 0.4 * f / 1e10
        for loop in (rising, falling):
            code, f, err = self.run_post(table(loop))
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(f["peak_gain_db"], 20 * math.log10(0.5), delta=0.01)

    def test_sign_does_not_matter(self):
        code, f, err = self.run_post(table(lambda f: -single_pole(f)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["peak_gain_db"], 20 * math.log10(0.35), delta=0.01)

    def test_core_off(self):
        # an operating point with the core off has a tiny loop gain, which must not pass
        self.assert_refused(table(lambda f: 1e-4 * single_pole(f), icore=3e-12), "not measured on the running core")

    def test_startup_injecting(self):
        self.assert_refused(table(single_pole, istart=0.05 * I_CORE), "start-up injecting")

    def test_missing_file(self):
        self.assert_refused(None, "cannot read")

    def test_garbled_line(self):
        lines = table(single_pole).split("\n")
        lines[60] = lines[60].replace("e", "q", 3)
        self.assert_refused("\n".join(lines), "bias_loop.txt:61")

    def test_real_table(self):
        # a table of real columns (two a vector, not three) is not this bench's
        lines = [" ".join(line.split()[:6]) for line in table(single_pole).split("\n") if line]
        self.assert_refused("\n".join(lines) + "\n", "columns")


if __name__ == "__main__":
    unittest.main()
