"""Tests of the model bench's measurements (benches/model_bench.py) on made-up tables with known answers."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_bench as mb  # noqa: E402
from wrdata import MeasureError  # noqa: E402

UT = 0.025852


def grid(t0, t1, n):
    return [t0 + (t1 - t0) * k / (n - 1) for k in range(n)]


class Means(unittest.TestCase):
    def test_time_mean_weights_by_time(self):
        # 0 over [0, 1), then 1 over (1, 4]: uneven points, a time mean of 0.75 (not the sample mean)
        t = [0.0, 0.999, 1.0, 4.0]
        v = [0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(mb.time_mean(t, v, 0.0, 4.0), 0.75, places=3)

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            mb.time_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 3.0)

    def test_tone_amplitude(self):
        f = 433.92e6
        t = grid(0.0, 100 / f, 20001)
        v = [0.3 + 0.05 * math.sin(2 * math.pi * f * x + 0.4) for x in t]
        self.assertAlmostEqual(mb.tone_amplitude(t, v, f, 0.0, t[-1]), 0.05, places=4)

    def test_tone_too_short_fails(self):
        f = 433.92e6
        t = grid(0.0, 5 / f, 500)
        with self.assertRaises(MeasureError):
            mb.tone_amplitude(t, [0.0] * len(t), f, 0.0, t[-1])

    def test_port_voltage(self):
        # -43 dBm = 50.1 nW: V_p = sqrt(2 * 50 * 50.1e-9) = 2.239 mV
        self.assertAlmostEqual(mb.peak_port_voltage(-43.0), 2.2387e-3, places=6)


class Law(unittest.TestCase):
    def test_ln_i0(self):
        # I0(1) = 1.2660659, I0(3) = 4.8807926
        self.assertAlmostEqual(mb.ln_i0(1.0), math.log(1.2660659), places=6)
        self.assertAlmostEqual(mb.ln_i0(3.0), math.log(4.8807926), places=6)

    def test_square_law_fit(self):
        a = [0.03, 0.05, 0.08]
        k, rms = mb.fit_square(a, [4.0 * x * x for x in a])
        self.assertAlmostEqual(k, 4.0, places=9)
        self.assertLess(rms, 1e-12)

    def test_lni0_fit_finds_n_and_is_kept(self):
        a = [0.035, 0.055, 0.08]
        dv = [UT * mb.ln_i0(x / (1.4 * UT)) for x in a]
        law = mb.detector_law([(0, x, y) for x, y in zip(a, dv)], UT)
        self.assertEqual(law["det_lni0"], 1)
        self.assertAlmostEqual(law["n"], 1.4, places=3)
        self.assertLess(law["rms"], law["rms_other"])

    def test_square_data_keeps_square_law(self):
        a = [0.01, 0.02, 0.04]
        dv = [2.5 * x * x for x in a]
        law = mb.detector_law([(0, x, y) for x, y in zip(a, dv)], UT)
        self.assertEqual(law["det_lni0"], 0)
        self.assertAlmostEqual(law["k"], 2.5, places=6)

    def test_lni0_fit_at_range_end_fails(self):
        # a falling law: no n in range fits, the search runs to an end
        with self.assertRaises(MeasureError):
            mb.fit_lni0([0.03, 0.05, 0.08], [5e-3, 3e-3, 1e-3], UT)


def front_table(x0=-9.6e-3, g=24.0, n=1.4, vdd=1.8, skew=None):
    """A front run's table: idle at x0 to IDLE_END, then the levels; g3 carries G V_p at the carrier."""
    t, cols = [], {"vdd": [], "pdb": [], "dd": [], "g3": []}
    f = mb.FC
    step = 1 / f / 12
    time = 0.0
    stop = mb.IDLE_END + len(mb.LEVELS_DBM) * mb.LEVEL_T
    time = mb.IDLE_END - 2e-6
    t.append(0.0)
    for name, val in (("vdd", vdd), ("pdb", -200.0), ("dd", x0), ("g3", 0.5)):
        cols[name].append(val)
    while time <= stop + step:
        k = int((time - mb.IDLE_END) // mb.LEVEL_T) if time > mb.IDLE_END else -1
        k = min(k, len(mb.LEVELS_DBM) - 1)
        if k < 0:
            p, amp, dv = -200.0, 0.0, 0.0
        else:
            p = mb.LEVELS_DBM[k]
            gk = g * (skew[k] if skew else 1.0)
            amp = gk * mb.peak_port_voltage(p)
            dv = UT * mb.ln_i0(amp / (n * UT))
        t.append(time)
        cols["vdd"].append(vdd)
        cols["pdb"].append(p)
        cols["dd"].append(x0 + dv)
        cols["g3"].append(0.5 + amp * math.sin(2 * math.pi * f * time))
        time += step
    return t, cols


class Front(unittest.TestCase):
    def test_known_front(self):
        t, cols = front_table()
        r = mb.front_figures(t, cols)
        self.assertAlmostEqual(r["x0"], -9.6e-3, places=6)
        self.assertAlmostEqual(r["g"], 24.0, delta=0.1)
        law = mb.detector_law(r["levels"], UT)
        self.assertEqual(law["det_lni0"], 1)
        self.assertAlmostEqual(law["n"], 1.4, delta=0.01)

    def test_swing_not_linear_fails(self):
        t, cols = front_table(skew=[1.0, 1.0, 1.2])
        with self.assertRaises(MeasureError):
            mb.front_figures(t, cols)

    def test_supply_down_fails(self):
        t, cols = front_table(vdd=0.5)
        with self.assertRaises(MeasureError):
            mb.front_figures(t, cols)


class Baseband(unittest.TestCase):
    @staticmethod
    def sweep(gain, vos, lim=0.6, sign=1):
        x = [k * 0.1e-3 for k in range(-250, 251)]
        y = [sign * max(-lim, min(lim, gain * v + vos)) for v in x]
        return {"inp": [v + 0.5 for v in x], "inn": [0.5] * len(x), "out": [0.9 + v for v in y],
                "ref": [0.9] * len(x)}

    def test_tangent_at_trip(self):
        r = mb.bb_static(self.sweep(76.0, 3e-3), 0.0197)
        self.assertAlmostEqual(r["a"], 76.0, delta=0.01)
        self.assertAlmostEqual(r["vos"], 3e-3, delta=1e-5)
        self.assertAlmostEqual(r["hi"], 0.6, places=9)
        self.assertAlmostEqual(r["lo"], -0.6, places=9)

    def test_inverted_fails(self):
        with self.assertRaises(MeasureError):
            mb.bb_static(self.sweep(76.0, 0.0, sign=-1), 0.02)

    def test_trip_outside_fails(self):
        with self.assertRaises(MeasureError):
            mb.bb_static(self.sweep(76.0, 0.0), 0.7)

    def test_noise(self):
        # 10 nV/rtHz flat over 1 kHz to 10 MHz: 31.6 uV rms
        f = [10 ** (3 + 4 * k / 400) for k in range(401)]
        v = mb.noise_rms(f, [10e-9] * len(f))
        self.assertAlmostEqual(v, 10e-9 * math.sqrt(10e6 - 1e3), delta=1e-8)
        # referred back through A = 76 and one pole at 184 kHz
        en = mb.input_noise_density(76 * 10e-9 * math.sqrt(math.pi * 184e3 / 2), 76.0, 184e3)
        self.assertAlmostEqual(en, 10e-9, delta=1e-13)

    def test_noise_negative_fails(self):
        f = [10 ** (3 + 4 * k / 40) for k in range(41)]
        with self.assertRaises(MeasureError):
            mb.noise_rms(f, [1e-9] * 40 + [-1e-9])


class Ramp(unittest.TestCase):
    @staticmethod
    def table(edge_us, early=False, vdd=1.8, t0=20e-6):
        t = [k * 0.01e-6 for k in range(3001)]   # 0 to 30 us
        pdb = [(-46.0 + 0.5 * (x - t0) * 1e6) if x > t0 else -200.0 for x in t]
        wake = [vdd if x >= edge_us * 1e-6 else 0.0 for x in t]
        if early:
            wake = [vdd if 15e-6 <= x < 15.5e-6 else w for x, w in zip(t, wake)]
        return t, {"vdd": [vdd] * len(t), "wake": wake, "pdb": pdb, "dd": [0.0] * len(t)}

    def test_threshold_at_edge(self):
        t, c = self.table(26.0)
        self.assertAlmostEqual(mb.ramp_threshold(t, c, 20e-6), -43.0, delta=0.01)

    def test_early_wake_fails(self):
        t, c = self.table(26.0, early=True)
        with self.assertRaises(MeasureError):
            mb.ramp_threshold(t, c, 20e-6)

    def test_no_edge_fails(self):
        t, c = self.table(40.0)
        with self.assertRaises(MeasureError):
            mb.ramp_threshold(t, c, 20e-6)

    def test_edge_at_the_ramps_start_fails(self):
        # 1 us in: the ramp started at or above the threshold
        t, c = self.table(21.0)
        with self.assertRaises(MeasureError):
            mb.ramp_threshold(t, c, 20e-6)

    def test_ramp_start(self):
        t, c = self.table(26.0)
        self.assertAlmostEqual(mb.ramp_start(t, c["pdb"], 20e-6, 0.5), -46.0, delta=1e-6)
        with self.assertRaises(MeasureError):
            mb.ramp_start(t, c["pdb"], 20e-6, 1.0)
        with self.assertRaises(MeasureError):
            mb.ramp_start(t[:1500], c["pdb"][:1500], 20e-6, 0.5)


class Decks(unittest.TestCase):
    def test_compose(self):
        deck = "title\n.include board.inc\n.include /abs/x.inc\nvpdb pdb 0 pwl(PDB_PWL)\n.end\n"
        out = mb.compose(deck, "/p/benches", "/h.spice", "/c.spice", {"PDB_PWL": "0 -200"})
        lines = out.split("\n")
        self.assertEqual(lines[0], "title")
        self.assertIn(".include /h.spice", lines)
        self.assertIn(".include /c.spice", lines)
        self.assertIn(".include /p/benches/board.inc", lines)
        self.assertIn(".include /abs/x.inc", lines)
        self.assertIn("vpdb pdb 0 pwl(0 -200)", lines)
        self.assertLess(lines.index(".include /h.spice"), lines.index(".include /p/benches/board.inc"))

    def test_compose_missing_token_fails(self):
        with self.assertRaises(MeasureError):
            mb.compose("title\n.end\n", "/p", "/h", "/c", {"PDB_PWL": "0 0"})

    def test_pdb_pwl(self):
        pts = mb.pdb_pwl(levels=(-47.0, -41.0), idle_end=20e-6, level_t=1e-6).split()
        self.assertEqual(pts[:4], ["0", "-200", "2e-05", "-200"])
        self.assertEqual(pts[-2:], ["2.2e-05", "-41"])


class ModelLog(unittest.TestCase):
    def test_parse(self):
        got = mb.parse_model_log("threshold_dbm = -44.2925\nedge_us = 8.42\n# lofter_rx_model_tb: end\n"
                                 "model/x.sv:98: $finish called at 8425000 (1ps)\n")
        self.assertEqual(got["threshold_dbm"], -44.2925)

    def test_no_edge_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_model_log("# no wake edge\n# lofter_rx_model_tb: end\n")

    def test_no_end_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_model_log("bit_errors = 0\n")

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_model_log("bit_errors = zero\n# lofter_rx_model_tb: end\n")

    def test_twice_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_model_log("bits = 1\nbits = 1\n# lofter_rx_model_tb: end\n")


def correlator_results():
    """The correlator runs' part of the bench's results, for the report's tests."""
    ook = mb.traffic_figures(dict(TRAFFIC_GOOD), 80000, "ook")
    return {"sig": mb.signature_figures(dict(SIG_GOOD)), "ook": ook,
            "man": mb.traffic_figures(dict(TRAFFIC_GOOD, chip_positions=40960.0), 40960, "man"),
            "ook_budget": mb.false_alarm_budget(80000), "rate": mb.rate_check(ook)}


class BitFigures(unittest.TestCase):
    GOOD = {"bits": 1000.0, "ones": 502.0, "bit_errors": 0.0, "wake_edges": 252.0, "sent_rises": 252.0,
            "edges_per_bit_max": 1.0}

    def test_good(self):
        mb.check_bits(dict(self.GOOD))

    def test_missing_count_fails(self):
        for key in ("wake_edges", "sent_rises", "edges_per_bit_max"):
            bits = dict(self.GOOD)
            del bits[key]
            with self.assertRaises(MeasureError):
                mb.check_bits(bits)

    def test_wrong_bit_count_fails(self):
        with self.assertRaises(MeasureError):
            mb.check_bits(dict(self.GOOD, bits=999.0))

    def test_disagreeing_counts_fail(self):
        for bad in ({"sent_rises": 600.0}, {"sent_rises": 0.0}, {"edges_per_bit_max": 300.0},
                    {"wake_edges": 2.5}):
            with self.assertRaises(MeasureError):
                mb.check_bits(dict(self.GOOD, **bad))

    def test_report_prints_edges_beside_bit_errors(self):
        r = {"front": {"g": 24.0, "x0": -9.6e-3, "levels": [(-47.0, 0.03, 0.002)]},
             "law": {"det_lni0": 1, "k": 4.0, "n": 1.4, "rms": 1e-4, "rms_other": 4e-4},
             "bb": {"a": 76.0, "fp": 184e3, "vos": 0.0, "hi": 0.75, "lo": -0.69},
             "trips": {"trip_up": 0.0197, "trip_dn": -0.0201}, "en": 284e-9, "v_rms": 0.0116, "ut": UT,
             "static_dbm": -44.4, "rx_dbm": -43.65, "model_dbm": -43.96, "p0": -45.9,
             "bits": dict(self.GOOD, wake_edges=258.0, edges_per_bit_max=2.0), **correlator_results()}
        figs = [ln for ln in mb.report(r) if not ln.startswith("#")]
        names = [ln.split(" = ")[0] for ln in figs]
        k = names.index("bit_errors")
        self.assertEqual(figs[k + 1:k + 4], ["wake_edges = 258", "sent_rises = 252", "edges_per_bit_max = 2"])
        self.assertIn("threshold_error_db = 0.31", figs)

    def test_no_edge_on_the_transistors_ramp(self):
        # the transistors never woke over the ramp's span: the model's own figures stay, the comparison's go
        r = {"front": {"g": 24.0, "x0": -16.9e-3, "levels": [(-47.0, 0.03, 0.002)]},
             "law": {"det_lni0": 1, "k": 4.0, "n": 1.4, "rms": 1e-4, "rms_other": 4e-4},
             "bb": {"a": 76.0, "fp": 184e3, "vos": 0.0, "hi": 0.75, "lo": -0.69},
             "trips": {"trip_up": 0.0197, "trip_dn": -0.0201}, "en": 284e-9, "v_rms": 0.0116, "ut": UT,
             "static_dbm": -38.24, "rx_dbm": None, "model_dbm": None, "p0": -45.9, "bits": dict(self.GOOD),
             **correlator_results()}
        lines = mb.report(r)
        names = [ln.split(" = ")[0] for ln in lines if not ln.startswith("#")]
        self.assertIn("model_static_threshold_dbm", names)
        for gone in ("model_threshold_dbm", "rx_threshold_dbm", "threshold_error_db"):
            self.assertNotIn(gone, names)
        self.assertTrue(any("did not rise" in ln for ln in lines if ln.startswith("#")))

    def test_never_wakes(self):
        t = [0.0, 10e-6, 20e-6, 25e-6, 30e-6]
        quiet = {"vdd": [1.8] * 5, "wake": [0.0] * 5}
        self.assertTrue(mb.never_wakes(t, quiet, 20e-6))
        woke = {"vdd": [1.8] * 5, "wake": [0.0, 0.0, 0.0, 1.7, 1.8]}
        self.assertFalse(mb.never_wakes(t, woke, 20e-6))
        with self.assertRaises(MeasureError):
            mb.never_wakes(t, quiet, 40e-6)


def pattern(nbits=1000):
    """The bit run's pattern: x^9 + x^5 + 1 from all ones, MSB out first."""
    reg, out = 0x1FF, []
    for _ in range(nbits):
        out.append((reg >> 8) & 1)
        reg = ((reg << 1) & 0x1FF) | (((reg >> 8) ^ (reg >> 4)) & 1)
    return out


@unittest.skipUnless(shutil.which(mb.IVERILOG) and shutil.which(mb.VVP), "Icarus is needed")
class ModelRuns(unittest.TestCase):
    """The model in Icarus on known parameters: its static threshold against the closed form."""
    PARAMS = {"G": 24.0, "DET_LNI0": 1, "K": 4.0, "N_SLOPE": 1.4, "UT": UT, "X0": -9.6e-3, "A": 76.0,
              "FP": 184e3, "VOS": 0.0, "VOUT_HI": 0.6, "VOUT_LO": -0.7, "TRIP_UP": 0.0197, "TRIP_DN": -0.0201,
              "EN_NOISE": 0.0, "SEED": 1}

    def closed_form(self, p):
        # the level where A (X0 + U_T ln I0(G V_p / (n U_T))) + VOS = TRIP_UP
        target = (p["TRIP_UP"] - p["VOS"]) / p["A"] - p["X0"]
        lo, hi = -60.0, -30.0
        for _ in range(60):
            mid = (lo + hi) / 2
            a = p["G"] * mb.peak_port_voltage(mid)
            if p["UT"] * mb.ln_i0(a / (p["N_SLOPE"] * p["UT"])) < target:
                lo = mid
            else:
                hi = mid
        return lo

    def test_static_threshold(self):
        with tempfile.TemporaryDirectory() as d:
            got = mb.run_model(d, "t", dict(self.PARAMS, MODE=0, T0_US=5.0, P0_DBM=-48.0,
                                            SLOPE_DB_PER_US=0.01, STOP_US=800.0))
        self.assertAlmostEqual(got["threshold_dbm"], self.closed_form(self.PARAMS), delta=0.03)

    def test_larger_offset_raises_threshold(self):
        p = dict(self.PARAMS, X0=-17e-3)
        with tempfile.TemporaryDirectory() as d:
            got = mb.run_model(d, "t", dict(p, MODE=0, T0_US=5.0, P0_DBM=-48.0, SLOPE_DB_PER_US=0.01,
                                            STOP_US=800.0))
        self.assertAlmostEqual(got["threshold_dbm"], self.closed_form(p), delta=0.03)
        self.assertGreater(got["threshold_dbm"], self.closed_form(self.PARAMS) + 2.0)

    def test_bit_run_counts_rising_edges(self):
        # No noise, 3 dB over the threshold: wake follows the bits, rising once for each 0-to-1 of the
        # pattern (252 in 1000 bits: the falls are 251, as the last bit is a 1) and never twice in a bit.
        bits = pattern()
        rises = sum(1 for k, b in enumerate(bits) if b and (k == 0 or not bits[k - 1]))
        falls = sum(1 for k, b in enumerate(bits) if k and not b and bits[k - 1])
        self.assertNotEqual(rises, falls)
        p = dict(self.PARAMS, MODE=1, NBITS=1000, P_BIT_DBM=self.closed_form(self.PARAMS) + 3.0)
        with tempfile.TemporaryDirectory() as d:
            got = mb.run_model(d, "t", p)
        mb.check_bits(got)
        self.assertEqual(got["bit_errors"], 0)
        self.assertEqual(got["ones"], sum(bits))
        self.assertEqual(got["sent_rises"], rises)
        self.assertEqual(got["wake_edges"], rises)
        self.assertEqual(got["edges_per_bit_max"], 1)

    def test_bit_run_sees_chatter(self):
        # At the static threshold with noise three times the .noise estimate (0.46 mV rms at the detector over
        # the pole, hysteresis 0.53 mV): wake rises more than once within some bits.
        p = dict(self.PARAMS, MODE=1, NBITS=200, P_BIT_DBM=self.closed_form(self.PARAMS), EN_NOISE=850e-9)
        with tempfile.TemporaryDirectory() as d:
            got = mb.run_model(d, "t", p)
        mb.check_bits(got, nbits=200)
        self.assertGreater(got["wake_edges"], got["sent_rises"])
        self.assertGreaterEqual(got["edges_per_bit_max"], 2)


def reference_matches(chips, word, max_run=3):
    """An independent chip-level count of the correlator's matches on a chip list: runs of more than max_run
    chips time out (the oscillator stops); a stopped oscillator is started by a rising edge, which is not a
    reference; the first edge after a start is the reference; then each edge shifts in the run it ends."""
    runs, cur, n = [], chips[0], 1
    for c in chips[1:]:
        if c == cur:
            n += 1
        else:
            runs.append((cur, n))
            cur, n = c, 1
    runs.append((cur, n))
    osc, ref, reg, prev, matches = False, False, "", None, 0
    for lvl, n in runs:
        if not osc:
            if lvl == 1:
                osc, ref, reg = True, False, ""
        elif ref:
            reg = (reg + str(prev[0]) * prev[1])[-len(word):]
            matches += reg == word
        else:
            ref = True
        if osc and n > max_run:
            osc, ref, reg = False, False, ""
        prev = (lvl, n)
    return matches


class Rates(unittest.TestCase):
    def test_capture_fraction_known(self):
        # a word starting with a single 0: at most two 0s before it, and the 1s before them at most 3
        self.assertAlmostEqual(mb.capture_fraction("0110011011"), 49 / 64, places=12)
        # the product word: its first run is three 1s, so the chip before is a 0; then two runs of at most 3
        self.assertAlmostEqual(mb.capture_fraction(mb.W_PRODUCT), 0.5 * 49 / 64, places=12)
        self.assertAlmostEqual(mb.capture_fraction("10011011"), (7 / 8) ** 3, places=12)
        self.assertAlmostEqual(mb.capture_fraction("110011011"), 0.75 * 49 / 64, places=12)
        self.assertEqual(mb.capture_fraction("11110"), 0.0)

    def test_capture_fraction_by_first_level(self):
        # the same runs, first level swapped: a rising first edge needs one run more
        self.assertGreater(mb.capture_fraction("0110"), mb.capture_fraction("1001"))
        self.assertAlmostEqual(mb.capture_fraction("0110") / mb.capture_fraction("1001"), 8 / 7, places=12)

    def test_capture_fraction_against_chip_reference(self):
        import random
        rnd = random.Random(7)
        chips = [rnd.getrandbits(1) for _ in range(300000)]
        text = "".join(map(str, chips))
        for word in ("011011", "100110"):
            windows = sum(1 for k in range(len(text) - len(word))
                          if text.startswith(word, k) and text[k + len(word)] != word[-1])
            lam = len(chips) * mb.formula_rate(word)
            self.assertLess(abs(windows - lam), 4 * math.sqrt(lam))
            got = reference_matches(chips, word)
            want = lam * mb.capture_fraction(word)
            self.assertLess(abs(got - want), 4 * math.sqrt(want), word)

    def test_rate_formula(self):
        self.assertEqual(mb.formula_rate(mb.W_PRODUCT), 2.0 ** -27)
        # the design's 0.27 an hour at 10% occupancy
        self.assertAlmostEqual(mb.CHIPS_AN_HOUR * mb.formula_rate(mb.W_PRODUCT), 0.268, places=3)

    def test_not_a_word_fails(self):
        for bad in ("", "10201"):
            with self.assertRaises(MeasureError):
                mb.capture_fraction(bad)

    def test_poisson_bound(self):
        self.assertEqual(mb.poisson_bound(6e-4), 0)     # P(N >= 1) = 6e-4
        self.assertEqual(mb.poisson_bound(2e-3), 1)     # P(N >= 1) = 2e-3, P(N >= 2) = 2e-6
        self.assertEqual(mb.poisson_bound(1.0), 5)      # P(N > 4) = 3.7e-3, P(N > 5) = 5.9e-4
        self.assertEqual(mb.poisson_bound(0.0), 0)
        with self.assertRaises(MeasureError):
            mb.poisson_bound(-1.0)

    def test_z_score(self):
        self.assertAlmostEqual(mb.z_score(109, 100.0), 0.9, places=12)
        self.assertAlmostEqual(mb.z_score(91, 100.0), -0.9, places=12)
        with self.assertRaises(MeasureError):
            mb.z_score(3, 0.0)

    def test_rate_check(self):
        # 51200 chips: the 8-chip word expected 100 times by the formula, 67 with the restarts
        ook = {"chips": 51200, "short_windows": 98, "short_matches": 75}
        r = mb.rate_check(ook, short_len=8)
        self.assertEqual(r["word"], "10011011")
        self.assertAlmostEqual(r["expected_formula"], 100.0, places=9)
        self.assertAlmostEqual(r["expected"], 100.0 * (7 / 8) ** 3, places=9)
        self.assertAlmostEqual(r["z"], (75 - 66.9921875) / math.sqrt(66.9921875), places=9)
        self.assertAlmostEqual(r["z_formula"], -2.5, places=9)

    def test_false_alarm_budget(self):
        b = mb.false_alarm_budget(80000)
        self.assertAlmostEqual(b["expected"], 80000 / 2 ** 27, places=12)
        self.assertEqual(b["bound"], 0)
        # a record of a 10%-occupied hour: 0.27 expected, bound 3 (P(N > 2) = 2.6e-3, P(N > 3) = 1.7e-4)
        self.assertEqual(mb.false_alarm_budget(3.6e7)["bound"], 3)


SIG_GOOD = {"sig_sent": 1000.0, "sig_detected_slow": 1000.0, "sig_detected_nom": 1000.0,
            "sig_detected_fast": 1000.0, "sig_extra_slow": 0.0, "sig_extra_nom": 0.0, "sig_extra_fast": 0.0,
            "osc_on_at_start": 0.0, "interval_err_us": 1.0, "glitches": 0.0}
TRAFFIC_GOOD = {"chip_positions": 80000.0, "false_alarms_slow": 0.0, "false_alarms_nom": 0.0,
                "false_alarms_fast": 0.0, "short_windows": 156.0, "short_matches": 109.0, "interval_err_us": 0.0,
                "glitches": 0.0}


class CorrelatorFigures(unittest.TestCase):
    def test_signatures_good(self):
        s = mb.signature_figures(dict(SIG_GOOD))
        self.assertEqual((s["sent"], s["detected"], s["missed"], s["extra"]), (1000, 1000, 0, 0))

    def test_signatures_worst_clock_either_way(self):
        a = mb.signature_figures(dict(SIG_GOOD, sig_detected_slow=997.0, sig_detected_fast=999.0))
        b = mb.signature_figures(dict(SIG_GOOD, sig_detected_slow=999.0, sig_detected_fast=997.0))
        self.assertEqual((a["detected"], a["missed"]), (997, 3))
        self.assertEqual((b["detected"], b["missed"]), (997, 3))

    def test_signatures_extra_summed(self):
        s = mb.signature_figures(dict(SIG_GOOD, sig_extra_slow=2.0, sig_extra_fast=1.0))
        self.assertEqual(s["extra"], 3)

    def test_signatures_bad_fail(self):
        for bad in ({"sig_sent": 999.0}, {"sig_detected_nom": 1001.0}, {"sig_extra_nom": 0.5},
                    {"osc_on_at_start": 1.0}, {"interval_err_us": -0.1}, {"glitches": -1.0}):
            with self.assertRaises(MeasureError, msg=str(bad)):
                mb.signature_figures(dict(SIG_GOOD, **bad))
        for key in SIG_GOOD:
            run = dict(SIG_GOOD)
            del run[key]
            with self.assertRaises(MeasureError, msg=key):
                mb.signature_figures(run)

    def test_traffic_most_alarms_either_way(self):
        a = mb.traffic_figures(dict(TRAFFIC_GOOD, false_alarms_slow=2.0, false_alarms_fast=1.0), 80000, "ook")
        b = mb.traffic_figures(dict(TRAFFIC_GOOD, false_alarms_slow=1.0, false_alarms_fast=2.0), 80000, "ook")
        self.assertEqual(a["false_alarms"], 2)
        self.assertEqual(b["false_alarms"], 2)

    def test_traffic_hours(self):
        t = mb.traffic_figures(dict(TRAFFIC_GOOD, chip_positions=3.6e6), 3600000, "ook")
        self.assertAlmostEqual(t["hours"], 0.1, places=12)

    def test_traffic_bad_fail(self):
        for bad in ({"chip_positions": 79999.0}, {"false_alarms_nom": 1.5}, {"short_matches": -1.0}):
            with self.assertRaises(MeasureError, msg=str(bad)):
                mb.traffic_figures(dict(TRAFFIC_GOOD, **bad), 80000, "ook")
        for key in TRAFFIC_GOOD:
            run = dict(TRAFFIC_GOOD)
            del run[key]
            with self.assertRaises(MeasureError, msg=key):
                mb.traffic_figures(run, 80000, "ook")

    def test_pre_log_end_line(self):
        text = "sig_sent = 5\n# lofter_pre_model_tb: end\nm.sv:3: $finish called at 5 (1ps)\n"
        self.assertEqual(mb.parse_model_log(text, "lofter_pre_model_tb")["sig_sent"], 5.0)
        with self.assertRaises(MeasureError):
            mb.parse_model_log(text)                       # the other bench's end line is not this one's
        with self.assertRaises(MeasureError):
            mb.parse_model_log("sig_sent = 5\n# lofter_rx_model_tb: end\n", "lofter_pre_model_tb")
        with self.assertRaises(MeasureError):
            mb.parse_model_log("sig_sent = five\n# lofter_pre_model_tb: end\n", "lofter_pre_model_tb")

    def test_report_prints_each_figure_once(self):
        sig = mb.signature_figures(dict(SIG_GOOD, sig_detected_fast=998.0, sig_extra_slow=1.0))
        ook = mb.traffic_figures(dict(TRAFFIC_GOOD), 80000, "ook")
        man = mb.traffic_figures(dict(TRAFFIC_GOOD, chip_positions=40960.0, short_windows=0.0,
                                      short_matches=0.0), 40960, "man")
        r = {"front": {"g": 24.0, "x0": -9.6e-3, "levels": [(-47.0, 0.03, 0.002)]},
             "law": {"det_lni0": 1, "k": 4.0, "n": 1.4, "rms": 1e-4, "rms_other": 4e-4},
             "bb": {"a": 76.0, "fp": 184e3, "vos": 0.0, "hi": 0.75, "lo": -0.69},
             "trips": {"trip_up": 0.0197, "trip_dn": -0.0201}, "en": 284e-9, "v_rms": 0.0116, "ut": UT,
             "static_dbm": -44.4, "rx_dbm": -43.65, "model_dbm": -43.96, "p0": -45.9,
             "bits": dict(BitFigures.GOOD), "sig": sig, "ook": ook, "man": man,
             "ook_budget": mb.false_alarm_budget(80000), "rate": mb.rate_check(ook)}
        figs = dict(ln.split(" = ") for ln in mb.report(r) if not ln.startswith("#"))
        names = [ln.split(" = ")[0] for ln in mb.report(r) if not ln.startswith("#")]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(figs["sig_detected"], "998")
        self.assertEqual(figs["sig_missed"], "2")
        self.assertEqual(figs["sig_extra"], "1")
        self.assertEqual(figs["ook_false_alarms"], "0")
        self.assertEqual(figs["ook_bound"], "0")
        self.assertEqual(figs["man_chips"], "40960")
        self.assertEqual(figs["rate_check_matches"], "109")
        lam = 80000 / 512 * (7 / 8) ** 3
        self.assertEqual(figs["rate_check_z"], f"{(109 - lam) / math.sqrt(lam):.3f}")
        for name in names:
            self.assertRegex(name, r"^[a-z0-9_]+$")


@unittest.skipUnless(shutil.which(mb.IVERILOG) and shutil.which(mb.VVP), "Icarus is needed")
class CorrelatorRuns(unittest.TestCase):
    """The model with the correlator in Icarus, no noise, the coarse step: short runs with known answers."""
    def params(self, name, **kw):
        base = mb.pre_params(ModelRuns.PARAMS, 0.0)[name]
        return dict(base, DT=500e-9, **kw)

    def run_pre(self, params):
        with tempfile.TemporaryDirectory() as d:
            return mb.run_model(d, "t", params, mb.PRE_TOP, mb.PRE_SOURCES)

    def test_signatures_detected_once_on_every_clock(self):
        got = self.run_pre(self.params("model_sig", NSIG=4, P_SIG_DBM=-40.0))
        s = mb.signature_figures(got, nsig=4)
        self.assertEqual(s["by_clock"], {"slow": 4, "nom": 4, "fast": 4})
        self.assertEqual(s["extra"], 0)

    def test_signature_idle_too_short_fails(self):
        # 25 us after the word: the correlators have not timed out when the next signature starts
        got = self.run_pre(self.params("model_sig", NSIG=3, P_SIG_DBM=-40.0, SIG_IDLE_US=25.0))
        with self.assertRaises(MeasureError):
            mb.signature_figures(got, nsig=3)

    def test_no_signature_under_the_threshold(self):
        # 6 dB under the model's threshold: wake never rises, nothing is detected
        got = self.run_pre(self.params("model_sig", NSIG=2, P_SIG_DBM=-50.0))
        self.assertEqual(mb.signature_figures(got, nsig=2)["detected"], 0)

    def test_random_ook_short_word(self):
        # 4000 chips: the short correlator matches only where its word was sent, and the product word never
        got = self.run_pre(self.params("model_ook", NBURST=4))
        t = mb.traffic_figures(got, 4000, "ook")
        self.assertEqual(t["false_alarms"], 0)
        self.assertGreater(t["short_matches"], 0)
        self.assertLessEqual(t["short_matches"], t["short_windows"])

    def test_manchester_never_holds_the_short_word(self):
        got = self.run_pre(self.params("model_man", NBURST=8))
        t = mb.traffic_figures(got, 2048, "man")
        self.assertEqual((t["false_alarms"], t["short_windows"], t["short_matches"]), (0, 0, 0))


class Main(unittest.TestCase):
    def test_unset_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "model_bench.py")],
                              capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
