"""Tests of benches/post_startup.py on synthetic wrdata tables written into a temporary run folder."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_startup.py")

US = 1e-6
VDD = 1.8
I_CORE = 3.5e-6
STEP = 50e-9


def times(t_end):
    return [k * STEP for k in range(int(round(t_end / STEP)) + 1)]


def ramp(t):
    return VDD * min(t / (10 * US), 1.0)


def step_up(t, at, high):
    """A logic edge of 100 ns from `at`, following the supply: it crosses half way at at + 50 ns."""
    if t <= at:
        return 0.0
    return min((t - at) / 100e-9, 1.0) * high


def clean_core(t, start=5 * US, tau=1 * US, final=I_CORE):
    return 0.0 if t < start else final * (1 - math.exp(-(t - start) / tau))


def table(t_end, core, start, ok, vdd=ramp):
    rows = []
    for t in times(t_end):
        cols = (core(t), start(t), ok(t), vdd(t))
        rows.append(" ".join(f"{t:.10e} {v:.10e}" for v in cols))
    return "\n".join(rows) + "\n"


def kick(t):
    return 0.3e-6 if 4 * US <= t < 6 * US else 10e-12


def ok_at(at):
    return lambda t: step_up(t, at, ramp(t))


class PostStartup(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "startup.txt"), "w") as f:
                    f.write(text)
            done = subprocess.run([sys.executable, POST], cwd=folder, capture_output=True, text=True,
                                  env={**os.environ, "SIGNOFF_DIR": folder})
        figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
        return done.returncode, figures, done.stderr

    def assert_refused(self, text, words):
        code, figures, err = self.run_post(text)
        self.assertNotEqual(code, 0)
        self.assertNotIn("t_start_us", figures)
        self.assertIn(words, err)

    def test_clean_start(self):
        # core rises from 5 us with tau 1 us: within 5% from 5 + ln(20) us = 7.996 us; bias_ok crosses at 15.05 us
        code, f, err = self.run_post(table(80 * US, clean_core, kick, ok_at(15 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 5 + math.log(20), delta=0.02)
        self.assertAlmostEqual(f["core_ua"], 3.5, delta=0.002)
        self.assertAlmostEqual(f["bias_ok_us"], 15.05, delta=0.005)
        self.assertAlmostEqual(f["startup_branch_pct"], 100 * 10e-12 / I_CORE, delta=1e-5)

    def test_start_must_stay_in_band(self):
        # a dip to 80% from 30 to 31 us: the core enters for good only at 31 us, not at 8 us
        def core(t):
            return 0.8 * I_CORE if 30 * US <= t < 31 * US else clean_core(t)
        code, f, err = self.run_post(table(80 * US, core, kick, ok_at(15 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 31.0, delta=0.06)

    def test_overshoot_counts_as_outside(self):
        # a start that overshoots to 120% and settles back with tau 2 us from 8 us: within 5% at 8 + 2 ln 4 us
        def core(t):
            if t < 6 * US:
                return 0.0
            if t < 8 * US:
                return 1.2 * I_CORE * (t - 6 * US) / (2 * US)
            return I_CORE * (1 + 0.2 * math.exp(-(t - 8 * US) / (2 * US)))
        code, f, err = self.run_post(table(80 * US, core, kick, ok_at(15 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 8 + 2 * math.log(4), delta=0.02)

    def test_late_start_cut_off_by_the_run(self):
        # ss_cold with a weak start-up: the core sits on leakage until 45 us; a 40 us run ends on a flat pA level.
        # No early t_start: the run's length (a bound that fails the 20 us row), the leakage as core_ua, no share
        def core(t):
            return 5e-12 + 1e-13 * t / US
        code, f, err = self.run_post(table(40 * US, core, lambda t: 0.0, lambda t: 0.0))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 40.0, delta=1e-6)
        self.assertLess(f["core_ua"], 1e-4)
        self.assertNotIn("startup_branch_pct", f)
        self.assertNotIn("bias_ok_us", f)

    def test_core_above_the_band_is_refused(self):
        # a core settled at 2.5 times its design current is no start that the row can judge
        self.assert_refused(table(80 * US, lambda t: clean_core(t, final=2.5 * I_CORE), kick, ok_at(15 * US)),
                            "above the band")

    def test_late_start_seen_in_full(self):
        # the same late start in an 80 us run: it is measured, late (45 + ln 20 us), for the row to fail
        code, f, err = self.run_post(table(80 * US, lambda t: clean_core(t, start=45 * US), kick, ok_at(60 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 45 + math.log(20), delta=0.02)

    def test_leakage_in_band_but_no_bias_ok(self):
        # a settled current in band with bias_ok never high still gives no figure
        self.assert_refused(table(80 * US, clean_core, kick, lambda t: 0.0), "bias_ok never rose")

    def test_startup_that_never_lets_go(self):
        # the kick stays on at 1 uA and the core settles 30% high: the share must come out at 1 / 4.55
        def core(t):
            return clean_core(t, final=1.3 * I_CORE)
        code, f, err = self.run_post(table(80 * US, core, lambda t: 1e-6 if t > 4 * US else 0.0, ok_at(15 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["core_ua"], 4.55, delta=0.004)
        self.assertAlmostEqual(f["startup_branch_pct"], 100 * 1 / 4.55, delta=0.05)
        self.assertGreater(f["startup_branch_pct"], 1)

    def test_creeping_current(self):
        # still rising by 0.4% per us at the end: 2% over the last 5 us. Not settled within the run: t_start is the
        # run's length (a bound that fails the 20 us row), never an early figure
        def core(t):
            return clean_core(t) * (1 + 0.004 * max(t - 10 * US, 0) / US)
        code, f, err = self.run_post(table(80 * US, core, kick, ok_at(15 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 80.0, delta=1e-6)
        self.assertNotIn("startup_branch_pct", f)

    def test_start_still_rising_at_the_end(self):
        # a core starting by leakage late in the run: in band on average over the last 5 us, but rising through it
        code, f, err = self.run_post(table(80 * US, lambda t: clean_core(t, start=76 * US), kick, ok_at(78 * US)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["t_start_us"], 80.0, delta=1e-6)

    def test_missing_file(self):
        self.assert_refused(None, "cannot read")

    def test_garbled_line(self):
        lines = table(80 * US, clean_core, kick, ok_at(15 * US)).split("\n")
        lines[700] = lines[700][:30] + " x" + lines[700][32:]
        self.assert_refused("\n".join(lines), "startup.txt:701")

    def test_short_line(self):
        lines = table(80 * US, clean_core, kick, ok_at(15 * US)).split("\n")
        lines[900] = " ".join(lines[900].split()[:6])
        self.assert_refused("\n".join(lines), "columns")


if __name__ == "__main__":
    unittest.main()
