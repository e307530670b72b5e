"""Tests of benches/post_bb_ac.py on synthetic wrdata tables written into a temporary run folder."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_bb_ac.py")

GAIN = 75.0      # V/V, 37.50 dB
POLE = 200e3     # Hz
CM = 0.75
REF = 0.9


def freqs():
    return [10 ** (2 + k / 20) for k in range(121)]  # 100 Hz to 100 MHz, 20 a decade


def ac_table(gain=GAIN, pole=POLE, sign=1.0, comp=0.0):
    """inp = +0.5, inn = -0.5 (antiphase); out - ref = sign * H; ref carries a small common-mode part."""
    rows = []
    for f in freqs():
        h = sign * gain / (1 + 1j * f / pole)
        ref = 0.01 / (1 + 1j * f / 1e6)
        vals = [0.5 + 0j, -0.5 + 0j, ref + h, ref, comp + 0j]
        rows.append(" ".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for v in vals))
    return "\n".join(rows) + "\n"


def dc_table(offset_in=0.5e-3, gain=GAIN, i_bb=5.7e-6, i_cmp=3.3e-6, ib_bb=2e-6):
    """det_out swept over +-1 mV; out - ref = gain (inp - inn + offset_in)."""
    rows = []
    for k in range(9):
        vp = -1e-3 + k * 0.25e-3
        inp, inn = CM + vp, CM
        out = REF + gain * (inp - inn + offset_in)
        vals = [inp, inn, out, REF, i_bb, ib_bb, i_cmp, 2e-6]
        rows.append(" ".join(f"{vp:.9e} {v:.9e}" for v in vals))
    return "\n".join(rows) + "\n"


class PostBbAc(unittest.TestCase):
    def run_post(self, ac, dc):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in (("bb_ac.txt", ac), ("bb_dc.txt", dc)):
                if text is not None:
                    with open(os.path.join(folder, name), "w") as f:
                        f.write(text)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            done = subprocess.run([sys.executable, POST], cwd=folder, env=env, capture_output=True, text=True)
        figs = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figs[name.strip()] = float(value)
        return done.returncode, figs, done.stderr

    def test_known_response(self):
        rc, f, err = self.run_post(ac_table(), dc_table())
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["gain_db"], 20 * math.log10(GAIN), delta=0.01)
        self.assertAlmostEqual(f["pole_khz"], POLE / 1e3, delta=0.02 * POLE / 1e3)
        self.assertAlmostEqual(f["dc_offset_mv"], 0.5, delta=0.01)
        self.assertAlmostEqual(f["gain_dc_db"], 20 * math.log10(GAIN), delta=0.01)
        self.assertAlmostEqual(f["bb_idd_ua"], 7.7, delta=0.01)
        self.assertAlmostEqual(f["cmp_idd_ua"], 5.3, delta=0.01)
        self.assertAlmostEqual(f["ib_bb_ua"], 2.0, delta=0.01)

    def test_bias_current_read(self):
        # ib_bb at 1.5 uA (ss_cold-like) reads as such, and goes into bb_idd_ua.
        rc, f, err = self.run_post(ac_table(), dc_table(ib_bb=1.5e-6))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["ib_bb_ua"], 1.5, delta=0.01)
        self.assertAlmostEqual(f["bb_idd_ua"], 7.2, delta=0.01)

    def test_comparator_high_fails(self):
        # the pole read with the comparator in its high state is not the idle pole
        rc, f, _ = self.run_post(ac_table(comp=1.62), dc_table())
        self.assertNotEqual(rc, 0)
        self.assertNotIn("pole_khz", f)
        rc, f, err = self.run_post(ac_table(comp=0.001), dc_table())
        self.assertEqual(rc, 0, err)

    def test_unbiased_block_fails(self):
        # A bias core that never started sources leakage only; a stuck-high source far too much.
        for ib in (1e-9, 0.9e-6, 4.5e-6):
            rc, f, _ = self.run_post(ac_table(), dc_table(ib_bb=ib))
            self.assertNotEqual(rc, 0, ib)
            self.assertNotIn("gain_db", f)

    def test_pole_and_gain_scale(self):
        # Half the pole and twice the gain must read as such (a factor of 2 is caught).
        rc, f, err = self.run_post(ac_table(gain=2 * GAIN, pole=POLE / 2), dc_table(gain=2 * GAIN))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["pole_khz"], POLE / 2e3, delta=0.02 * POLE / 2e3)
        self.assertAlmostEqual(f["gain_db"], 20 * math.log10(2 * GAIN), delta=0.01)
        self.assertAlmostEqual(f["dc_offset_mv"], 0.5, delta=0.01)

    def test_offset_sign(self):
        rc, f, err = self.run_post(ac_table(), dc_table(offset_in=-0.3e-3))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["dc_offset_mv"], -0.3, delta=0.01)

    def test_inverted_pair_fails(self):
        # out falling as inp rises: the pair is wired the wrong way round.
        rc, _, _ = self.run_post(ac_table(sign=-1.0), dc_table(gain=-GAIN))
        self.assertNotEqual(rc, 0)

    def test_no_pole_in_range_fails(self):
        rc, _, _ = self.run_post(ac_table(pole=1e9), dc_table())
        self.assertNotEqual(rc, 0)

    def test_pole_at_lowest_frequency_fails(self):
        rc, _, _ = self.run_post(ac_table(pole=300.0), dc_table())
        self.assertNotEqual(rc, 0)

    def test_missing_files_fail(self):
        rc, _, _ = self.run_post(None, dc_table())
        self.assertNotEqual(rc, 0)
        rc, _, _ = self.run_post(ac_table(), None)
        self.assertNotEqual(rc, 0)

    def test_garbled_line_fails(self):
        text = ac_table().split("\n")
        text[40] = text[40].replace("e", "x", 1)
        rc, _, _ = self.run_post("\n".join(text), dc_table())
        self.assertNotEqual(rc, 0)
        text = dc_table().split("\n")
        text[3] = text[3].rsplit(" ", 1)[0]
        rc, _, _ = self.run_post(ac_table(), "\n".join(text))
        self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
