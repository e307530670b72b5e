"""Tests of the oscillator measurement (benches/post_osc.py) on synthetic tables and waveforms with known answers,
in both of the deck's modes (mode 0: a corner's nominal run, the whole procedure; mode 1: a mismatch sample, the
trim and the chosen code at the corner only)."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import post_osc
from wrdata import MeasureError

VDD = 1.62
DT = 2e-9
T_EN, T_F1, T_R2, T_F2, T_END = 0.3e-6, 3.5e-6, 4.5e-6, 8.2e-6, 10e-6


def freqs(base, step=1.04):
    return [base * step ** k for k in range(16)]


# The corner: code k runs at 500 kHz x 1.04^k (code 13 at 832.5, 12 at 800.5, 11 at 769.7, ..., 9 at 711.6,
# 8 at 684.3): within +-10% are codes 10 (740.1) to 14 (865.8). The tester's condition: 520 kHz x 1.04^k, so
# 800 kHz lies between code 10 (769.7) and 11 (800.5): code 11 is nearest.
FC = freqs(500e3)
FT = freqs(520e3)


def pairs(fc_run=None, ft_run=None, **over):
    fc_run = range(16) if fc_run is None else fc_run
    ft_run = (10, 11) if ft_run is None else ft_run
    p = {"mode": 0, "osc_code": 11, "nominal_code": 9, "code_slow": 10, "code_fast": 14, "vdd": VDD, "temp": 85,
         "i_run": 1.5e-6, "i_idle_pre": 2e-9, "i_idle_off": 5e-9, "t_en_rise": T_EN, "t_en_fall1": T_F1,
         "t_en_rise2": T_R2, "t_en_fall2": T_F2}
    for k in range(16):
        p[f"fc_{k}"] = FC[k] if k in fc_run else -1
        p[f"ft_{k}"] = FT[k] if k in ft_run else -1
    p.update(over)
    return p


def sample_pairs(fc_run=(11,), ft_run=(10, 11), **over):
    """A mismatch sample's pairs: the mode, the chosen code, the corner's condition, the running current and the
    two tables; the chosen code alone at the corner."""
    full = pairs(fc_run, ft_run, **{"mode": 1, **over})
    return {k: v for k, v in full.items() if k not in post_osc.NOMINAL_SCALARS}


def write_pairs(folder, p, garble=None):
    with open(os.path.join(folder, "osc_pairs.txt"), "w") as f:
        for name, value in p.items():
            f.write(f"{name} {value:.9g}\n" if name != garble else f"{name} x1.5\n")


def pulses_default():
    """clk_osc high pulses (start, end): first edge 0.2 us after osc_en, 600 ns high phases; the first start stops
    in a low phase (no edge between 3.5 and 4.5 us), the second ends its high phase after osc_en falls at 8.2 us."""
    return [(0.5e-6, 1.9e-6), (2.5e-6, 3.1e-6), (4.7e-6, 5.9e-6), (6.5e-6, 7.1e-6), (7.7e-6, 8.3e-6)]


def write_wave(folder, pulses=None, en_edges=(T_EN, T_F1, T_R2, T_F2)):
    pulses = pulses_default() if pulses is None else pulses
    times = [k * DT for k in range(int(T_END / DT) + 1)]
    en, clk = [], []
    for t in times:
        n_edges = sum(1 for e in en_edges if t >= e)
        en.append(VDD if n_edges % 2 else 0.0)
        clk.append(VDD if any(a <= t < b for a, b in pulses) else 0.0)
    write_table(os.path.join(folder, "osc_wave.txt"), times, [en, clk])


def run(p=None, pulses=None, en_edges=(T_EN, T_F1, T_R2, T_F2)):
    with tempfile.TemporaryDirectory() as d:
        write_pairs(d, pairs() if p is None else p)
        write_wave(d, pulses, en_edges)
        return figures(post_osc, d)


def run_sample(p=None, wave=False):
    """A sample run's folder: its pairs and (as the deck writes) no waveform unless wave."""
    with tempfile.TemporaryDirectory() as d:
        write_pairs(d, sample_pairs() if p is None else p)
        if wave:
            write_wave(d)
        return figures(post_osc, d)


def script_fails(p, wave=True):
    """True when the script, run as the bench runs it, exits non-zero on these pairs."""
    with tempfile.TemporaryDirectory() as d:
        write_pairs(d, p)
        if wave:
            write_wave(d)
        return run_script("post_osc.py", d).returncode != 0


class PostOsc(unittest.TestCase):
    def test_known_answers(self):
        got = run()
        self.assertEqual(got["osc_mode"], 0)
        self.assertEqual(got["osc_code"], 11)
        self.assertAlmostEqual(got["osc_trim_err_pct"], (FC[11] / 800e3 - 1) * 100, delta=0.002)
        self.assertAlmostEqual(got["osc_trim_err_pct"], -3.79, delta=0.01)
        self.assertAlmostEqual(got["osc_untrimmed_pct"], -11.05, delta=0.01)
        self.assertAlmostEqual(got["osc_f_lo_khz"], 500.0, delta=0.01)
        self.assertAlmostEqual(got["osc_f_hi_khz"], 500.0 * 1.04 ** 15, delta=0.01)
        self.assertEqual(got["osc_code_slow"], 10)
        self.assertEqual(got["osc_code_fast"], 14)
        self.assertAlmostEqual(got["osc_first_edge_us"], 0.2, delta=0.003)
        self.assertAlmostEqual(got["osc_run_ua"], 1.5, delta=1e-6)
        self.assertEqual(got["osc_runt"], 0)
        self.assertAlmostEqual(got["osc_f_at_trim_khz"], 800.52, delta=0.01)

    def test_idle_takes_the_larger_window_either_way(self):
        self.assertAlmostEqual(run(pairs(i_idle_pre=2e-9, i_idle_off=5e-9))["osc_idle_na"], 5.0, delta=1e-6)
        self.assertAlmostEqual(run(pairs(i_idle_pre=5e-9, i_idle_off=2e-9))["osc_idle_na"], 5.0, delta=1e-6)

    def test_nearest_code_either_side(self):
        # 800 kHz nearer the lower code: tester's table 540 kHz x 1.04^k, code 10 at 799.3, 11 at 831.3
        global FT
        keep = FT
        try:
            FT = freqs(540e3)
            self.assertEqual(run(pairs(osc_code=10))["osc_code"], 10)
            with self.assertRaises(MeasureError):
                run(pairs(osc_code=11))
        finally:
            FT = keep

    def test_choice_not_following_the_runs_refuses(self):
        with self.assertRaises(MeasureError):
            run(pairs(osc_code=10))
        with self.assertRaises(MeasureError):
            run(pairs(ft_run=(9, 11), osc_code=11))  # 800 kHz not bracketed by neighbours

    def test_band_codes_checked(self):
        with self.assertRaises(MeasureError):
            run(pairs(code_slow=11))
        with self.assertRaises(MeasureError):
            run(pairs(code_fast=13))
        # only the codes the search needs: 9/10 and 14/15 bracket the band, plus 0, 15, 11 and the nominal 9
        got = run(pairs(fc_run=(0, 9, 10, 11, 14, 15)))
        self.assertEqual((got["osc_code_slow"], got["osc_code_fast"]), (10, 14))
        with self.assertRaises(MeasureError):
            run(pairs(fc_run=(0, 9, 11, 14, 15)))  # 720 kHz not bracketed

    def test_no_code_in_band(self):
        global FC
        keep = FC
        try:
            FC = [400e3 + 20e3 * k for k in range(16)]   # 400 to 700 kHz: none within +-10%
            got = run(pairs(code_slow=-1, code_fast=-1))
            self.assertEqual((got["osc_code_slow"], got["osc_code_fast"]), (-1, -1))
        finally:
            FC = keep

    def test_not_monotonic_refuses(self):
        p = pairs()
        p["fc_5"] = p["fc_6"] * 1.01
        with self.assertRaises(MeasureError):
            run(p)

    def test_short_pulse_after_stop_is_a_runt(self):
        pulses = pulses_default()[:-1] + [(7.7e-6, 8.3e-6), (8.5e-6, 8.6e-6)]
        self.assertEqual(run(pulses=pulses)["osc_runt"], 1)

    def test_high_phase_cut_short_is_a_runt(self):
        pulses = pulses_default()[:-1] + [(8.0e-6, 8.25e-6)]
        self.assertEqual(run(pulses=pulses)["osc_runt"], 1)

    def test_edge_while_stopped_is_a_runt(self):
        pulses = pulses_default() + [(3.6e-6, 4.2e-6)]
        self.assertEqual(run(pulses=pulses)["osc_runt"], 1)

    def test_clock_left_high_is_a_runt(self):
        pulses = pulses_default()[:-1] + [(7.7e-6, 20e-6)]
        self.assertEqual(run(pulses=pulses)["osc_runt"], 1)

    def test_first_edge_is_a_rising_edge(self):
        # clk_osc high from the start would fall first: the first rising edge after osc_en counts
        pulses = [(0.0, 0.4e-6), (0.9e-6, 1.9e-6)] + pulses_default()[1:]
        self.assertAlmostEqual(run(pulses=pulses)["osc_first_edge_us"], 0.6, delta=0.003)

    def test_osc_en_not_as_planned_refuses(self):
        with self.assertRaises(MeasureError):
            run(en_edges=(T_EN, T_F1))

    def test_missing_and_garbled_input_fail(self):
        with tempfile.TemporaryDirectory() as d:
            write_wave(d)
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
            write_pairs(d, pairs(), garble="fc_3")
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
            p = pairs()
            del p["code_fast"]
            write_pairs(d, p)
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
        with tempfile.TemporaryDirectory() as d:
            write_pairs(d, pairs())
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
            write_wave(d)
            r = run_script("post_osc.py", d)
            self.assertEqual(r.returncode, 0, r.stderr)

    def test_nominal_run_missing_a_pair_fails(self):
        # a nominal run (mode 0) needs every pair of both modes and of its own, and the waveform
        for name in post_osc.NOMINAL_SCALARS + ["i_run", "vdd", "osc_code", "fc_4", "ft_11"]:
            p = pairs()
            del p[name]
            self.assertTrue(script_fails(p), name)
        self.assertTrue(script_fails(pairs(), wave=False))
        # a sample's pairs labelled as a nominal run
        self.assertTrue(script_fails(sample_pairs(mode=0)))
        # every code a nominal run needs at the corner: 0, 15 and the nominal code 9
        for k in (0, 9, 15):
            self.assertTrue(script_fails(pairs(fc_run=[c for c in range(16) if c != k])), k)


class PostOscSample(unittest.TestCase):
    def test_known_answers(self):
        got = run_sample()
        self.assertEqual(set(got), set(post_osc.SAMPLE_FIGURES))
        self.assertEqual(got["osc_mode"], 1)
        self.assertEqual(got["osc_code"], 11)
        self.assertAlmostEqual(got["osc_trim_err_pct"], (FC[11] / 800e3 - 1) * 100, delta=0.002)
        self.assertAlmostEqual(got["osc_trim_err_pct"], -3.79, delta=0.01)
        self.assertAlmostEqual(got["osc_run_ua"], 1.5, delta=1e-6)
        self.assertAlmostEqual(got["osc_f_trimmed_khz"], 769.73, delta=0.01)
        self.assertAlmostEqual(got["osc_f_at_trim_khz"], 800.52, delta=0.01)

    def test_sample_equals_nominal_on_the_same_runs(self):
        nominal, sample = run(), run_sample()
        for name in post_osc.SAMPLE_FIGURES:
            if name != "osc_mode":
                self.assertEqual(nominal[name], sample[name], name)

    def test_a_waveform_left_there_changes_nothing(self):
        self.assertEqual(run_sample(wave=True), run_sample())

    def test_nearest_code_either_side(self):
        # 800 kHz nearer the upper code (11 at 800.5, 10 at 769.7) and nearer the lower (540 kHz x 1.04^k: 10 at
        # 799.3, 11 at 831.3)
        self.assertEqual(run_sample()["osc_code"], 11)
        global FT
        keep = FT
        try:
            FT = freqs(540e3)
            got = run_sample(sample_pairs(fc_run=(10,), osc_code=10))
            self.assertEqual(got["osc_code"], 10)
            self.assertAlmostEqual(got["osc_trim_err_pct"], (500 * 1.04 ** 10 / 800 - 1) * 100, delta=0.002)
            with self.assertRaises(MeasureError):
                run_sample(sample_pairs(fc_run=(11,), osc_code=11))
        finally:
            FT = keep

    def test_range_ends(self):
        # every code below 800 kHz at the tester's condition (400 kHz x 1.04^k, code 15 at 720.4): code 15; all
        # above (820 kHz x 1.04^k): code 0
        global FT
        keep = FT
        try:
            FT = freqs(400e3)
            got = run_sample(sample_pairs(fc_run=(15,), ft_run=(14, 15), osc_code=15))
            self.assertEqual(got["osc_code"], 15)
            self.assertAlmostEqual(got["osc_f_at_trim_khz"], 720.38, delta=0.01)
            FT = freqs(820e3)
            got = run_sample(sample_pairs(fc_run=(0,), ft_run=(0, 1), osc_code=0))
            self.assertEqual(got["osc_code"], 0)
            with self.assertRaises(MeasureError):
                run_sample(sample_pairs(fc_run=(1,), ft_run=(1,), osc_code=1))  # code 0 not run: no bracket
        finally:
            FT = keep

    def test_choice_not_following_the_runs_refuses(self):
        with self.assertRaises(MeasureError):
            run_sample(sample_pairs(fc_run=(10,), osc_code=10))
        with self.assertRaises(MeasureError):
            run_sample(sample_pairs(ft_run=(9, 11)))  # 800 kHz not bracketed by neighbours
        with self.assertRaises(MeasureError):
            run_sample(sample_pairs(fc_run=(10,)))  # the chosen code not run at the corner
        with self.assertRaises(MeasureError):
            run_sample(sample_pairs(ft_run=(10, 11), fc_run=(11,), i_run=0))

    def test_not_monotonic_refuses(self):
        p = sample_pairs(ft_run=(8, 10, 11))
        p["ft_8"] = p["ft_10"] * 1.01
        with self.assertRaises(MeasureError):
            run_sample(p)

    def test_missing_and_garbled_input_fail(self):
        for name in ["mode", "osc_code", "vdd", "i_run", "fc_11", "ft_3"]:
            p = sample_pairs()
            del p[name]
            self.assertTrue(script_fails(p, wave=False), name)
        for name in ["mode", "osc_code", "fc_11", "ft_10"]:
            with tempfile.TemporaryDirectory() as d:
                write_pairs(d, sample_pairs(), garble=name)
                self.assertNotEqual(run_script("post_osc.py", d).returncode, 0, name)
        for mode in (2, -1, 0.5):
            self.assertTrue(script_fails(sample_pairs(mode=mode), wave=False), mode)
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
            with open(os.path.join(d, "osc_pairs.txt"), "w") as f:
                f.write("mode 1\nosc_code\n")
            r = run_script("post_osc.py", d)
            self.assertNotEqual(r.returncode, 0)
        self.assertFalse(script_fails(sample_pairs(), wave=False))


if __name__ == "__main__":
    unittest.main()
