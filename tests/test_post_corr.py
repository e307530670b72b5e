"""Tests of benches/post_corr.py (bench corr's figures at one trim extreme) and of benches/corr_bench.py's own
steps (codes, deck composition), on waveforms built here from the timeline of benches/gen_corr.py."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import corr_bench  # noqa: E402
import gen_corr  # noqa: E402
import post_corr  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VDD = 1.8
US = 1e-6
PERIOD = 1.25 * US
T_E4 = (gen_corr.e4_last_fall() + 1.5) * US + 30.5 * PERIOD


class Run:
    """A right run at 800 kHz and code 9, as level intervals; tests change it, then sample it."""

    def __init__(self):
        win = post_corr.windows()
        self.high = {name: [] for name in post_corr.NAMES}
        self.high["vdd"] = [(0, 1)]
        self.high["rst_n"] = [(r1 * US, r0_next) for (_, r1), r0_next in
                              zip(gen_corr.rst_low(), [a * US for a, _ in gen_corr.rst_low()[1:]] + [1])]
        self.high["bias_ok"] = [(gen_corr.BIAS_OK_AT * US, gen_corr.bias_low()[1][0] * US),
                                (gen_corr.bias_low()[1][1] * US, 1)]
        self.high["wake_clr"] = [(a * US, b * US) for a, b in gen_corr.wake_clr_high()]
        # the oscillator runs from each case's first rise to 45 us after its last chip, E1 until pre_en falls,
        # E2 apart from bias_ok's low time, E5 until rst_n falls; E4 stops at the timeout
        osc = []
        for name, (a, b) in win.items():
            if name == "E1":
                osc.append((a, gen_corr.frames()[1][0] * US + 1.7 * US))
            elif name == "E2":
                b0, b1 = gen_corr.bias_low()[1]
                osc += [(a, b0 * US), (b1 * US, b1 * US + 60 * US)]
            elif name == "E5":
                osc.append((a, gen_corr.rst_low()[1][0] * US))
            elif name == "E4":
                osc.append((a, T_E4 - 1 * US))
            else:
                osc.append((a, b - 15 * US))
        self.high["osc_en"] = osc
        self.high["wake_valid"] = [(325 * US, gen_corr.HOST_CLEAR[0] * US + 20e-9),
                                   (win["S4"][0] + 305 * US, 1)]
        code = 9
        for k in range(4):
            if code >> k & 1:
                lows = [(a * US, b * US) for a, b in gen_corr.rst_low()]
                # trim is written at the first frame, cleared by rst_n, written again after E5
                first = gen_corr.frames()[0][0] * US + 1.7 * US
                again = gen_corr.frames()[3][0] * US + 1.7 * US
                self.high[f"trim{k}"] = [(first, lows[1][0]), (again, 1)]
        self.stuck = {}     # name: (from, to) at vdd/2

    def sample(self, t_end=gen_corr.TSTOP_US * US, step=0.1 * US):
        times = []
        t = 0.0
        while t <= t_end + 1e-12:
            times.append(t)
            t += step
        for a, b in self.high["osc_en"]:
            # clock edges while the oscillator runs: add samples around each edge
            k = 0
            while a + k * PERIOD / 2 < b:
                times.append(a + k * PERIOD / 2 + 1e-9)
                k += 1
        for a, b in self.stuck.values():
            times += [a + 1e-9, b - 1e-9]
        times = sorted(set(times))
        cols = {}
        for name in post_corr.NAMES:
            base = name[3:] if name.startswith("lg_") else name
            vals = []
            for t in times:
                v = VDD if any(a <= t < b for a, b in self.high[base]) else 0.0
                if base == "clk_osc":
                    v = 0.0
                    for a, b in self.high["osc_en"]:
                        if a <= t < b and ((t - a) % PERIOD) < PERIOD / 2:
                            v = VDD
                if name in self.stuck and self.stuck[name][0] <= t <= self.stuck[name][1]:
                    v = VDD / 2
                vals.append(v)
            cols[name] = vals
        return times, cols

    def measure(self, **kw):
        times, cols = self.sample(**kw)
        return post_corr.measure(times, cols, T_E4)


class Figures(unittest.TestCase):
    def test_right_run(self):
        found, lines = Run().measure()
        self.assertEqual(found, {"corr_sig_edges": 1, "corr_bad_edges": 0, "corr_1011_edges": 0,
                                 "corr_event_failures": 0, "corr_unknowns": 0}, lines)
        self.assertEqual(lines, ["# E4: the latch ended stopped (osc_en low)"])

    def test_two_rises_on_the_signature_count_two(self):
        run = Run()
        run.high["wake_valid"].insert(0, (322 * US, 323 * US))
        found, _ = run.measure()
        self.assertEqual(found["corr_sig_edges"], 2)

    def test_rises_in_the_inverted_and_1011_cases(self):
        run = Run()
        s2, b = post_corr.windows()["S2"], post_corr.windows()["B"]
        run.high["wake_valid"] += [(s2[0] + 310 * US, s2[0] + 330 * US), (b[0] + 50 * US, b[0] + 60 * US),
                                   (b[0] + 70 * US, b[0] + 80 * US)]
        found, _ = run.measure()
        self.assertEqual((found["corr_bad_edges"], found["corr_1011_edges"]), (1, 2))

    def test_oscillator_on_while_bias_ok_low_fails_e2(self):
        run = Run()
        b0, b1 = gen_corr.bias_low()[1]
        run.high["osc_en"].append((b0 * US + 5 * US, b0 * US + 6 * US))
        found, lines = run.measure()
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertTrue(lines[0].startswith("# E2: osc_en not low"), lines)

    def test_no_rise_after_the_events_fails_s4(self):
        run = Run()
        run.high["wake_valid"] = run.high["wake_valid"][:1]
        found, lines = run.measure()
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertIn("S4: 0 wake_valid rises", lines[0])

    def test_wake_valid_not_cleared_by_the_host_fails(self):
        run = Run()
        run.high["wake_valid"][0] = (325 * US, 390 * US)
        found, lines = run.measure()
        self.assertGreaterEqual(found["corr_event_failures"], 1)
        self.assertTrue(any("not cleared by wake_clr" in ln for ln in lines), lines)

    def test_trim_kept_through_rst_n_fails_e5(self):
        run = Run()
        run.high["trim0"] = [(7 * US, 1)]
        found, lines = run.measure()
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertIn("E5: trim0 not low", lines[0])

    def test_e4_running_with_a_clock_passes_and_without_fails(self):
        run = Run()
        run.high["osc_en"] = [iv for iv in run.high["osc_en"] if not iv[0] == post_corr.windows()["E4"][0]]
        a = post_corr.windows()["E4"][0]
        run.high["osc_en"] += [(a, T_E4 - 1 * US), (T_E4 + 0.5 * US, T_E4 + 50 * US)]
        found, lines = run.measure()
        self.assertEqual(found["corr_event_failures"], 0, lines)
        self.assertTrue(lines[-1].startswith("# E4: the latch ended running"), lines)

    def test_unknown_output_for_20_ns_or_more(self):
        run = Run()
        run.stuck["lg_wake_valid"] = (1000 * US, 1000 * US + 50e-9)
        found, _ = run.measure()
        self.assertEqual(found["corr_unknowns"], 1)
        run = Run()
        run.stuck["trim2"] = (1000 * US, 1000 * US + 10e-9)
        found, _ = run.measure()
        self.assertEqual(found["corr_unknowns"], 0)

    def test_short_table_fails(self):
        run = Run()
        times, cols = run.sample(t_end=2000 * US)
        with self.assertRaises(MeasureError):
            post_corr.measure(times, cols, T_E4)

    def test_e4_edge_outside_its_case_fails(self):
        times, cols = Run().sample()
        with self.assertRaises(MeasureError):
            post_corr.measure(times, cols, 100 * US)

    def test_missing_and_garbled_tables_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(MeasureError):
                post_corr.measure_file(d, T_E4)
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                f.write("0 1.8 0 0\n1e-9 1.8 garbled\n")
            with self.assertRaises(MeasureError):
                post_corr.measure_file(d, T_E4)
            row = " ".join(["0"] * (len(post_corr.NAMES) + 1))
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                f.write(row + "\n" + row.replace("0", "x", 1) + "\n")
            with self.assertRaises(MeasureError):
                post_corr.measure_file(d, T_E4)

    def test_table_round_trip(self):
        times, cols = Run().sample()
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                for i, t in enumerate(times):
                    f.write(" ".join([f"{t:.9e}"] + [f"{cols[n][i]:.6e}" for n in post_corr.NAMES]) + "\n")
            found, _ = post_corr.measure_file(d, T_E4)
        self.assertEqual(found["corr_sig_edges"], 1)
        self.assertEqual(found["corr_event_failures"], 0)

    def test_windows_follow_the_timeline(self):
        win = post_corr.windows()
        self.assertEqual(list(win), [c[0] for c in gen_corr.CASES])
        self.assertAlmostEqual(win["S1"][0], 20 * US)
        self.assertAlmostEqual(win["S1"][1], win["S2"][0])
        self.assertAlmostEqual(win["S4"][1], gen_corr.TSTOP_US * US)


class Timeline(unittest.TestCase):
    def test_committed_include_is_the_generators(self):
        with open(os.path.join(HERE, "..", "benches", "tester_corr.inc")) as f:
            self.assertEqual(f.read(), gen_corr.render("python3 benches/gen_corr.py"))

    def test_signature_runs_and_edge_error(self):
        # lead-in 1010 and W: 2 + 8 high runs; W's first run of three ones starts at chip 4
        runs = gen_corr.chip_runs(0.0, gen_corr.signature())
        self.assertEqual(len(runs), 10)
        self.assertEqual(runs[2], (40.0, 70.0))
        self.assertEqual(runs[-1], (280.0, 300.0))
        inverted = gen_corr.signature(gen_corr.INVERT_CHIP)
        self.assertEqual(sum(a != b for a, b in zip(inverted, gen_corr.signature())), 1)
        # falling edges carry the edge error sk, rising edges none
        text = gen_corr.wake_pwl()
        self.assertIn("20.0000u 0 20.0020u {vdd} {30.0000e-6+sk} {vdd}", " ".join(text.replace("+ ", "").split()))

    def test_frames_carry_pre_en_and_leave_trim_to_its_slots(self):
        words = [w for _, w in gen_corr.frames()]
        self.assertEqual(words, [0x4100, 0x4000, 0x4100, 0x4100])
        lines = {ln.name: ln for ln in gen_corr.frame_lines()}
        # each trim slot is high once a frame, for one bit (100 ns)
        for k in range(4):
            pts = lines[f"tsi_s{k}"].points
            changes = list(zip(pts[1::2], pts[2::2]))     # (time and level before, time and level after)
            highs = [(up[1][0], down[0][0]) for up, down in zip(changes[0::2], changes[1::2])]
            self.assertEqual(len(highs), 4, k)
            for a, b in highs:
                self.assertAlmostEqual(b - a, 100_000, delta=3000)


class BenchSteps(unittest.TestCase):
    def write(self, d, pairs):
        path = os.path.join(d, "corr_codes.txt")
        with open(path, "w") as f:
            f.write("".join(f"{k} {v}\n" for k, v in pairs.items()))
        return path

    def codes(self, slow, fast, freqs):
        pairs = {"code_slow": slow, "code_fast": fast}
        pairs.update({f"fc_{k}": freqs.get(k, -1) for k in range(16)})
        return pairs

    def test_codes_and_frequencies(self):
        with tempfile.TemporaryDirectory() as d:
            got = corr_bench.codes_from(self.write(d, self.codes(7, 11, {7: 725e3, 11: 875e3})))
            self.assertEqual(got, {"slow": (7, 725e3), "fast": (11, 875e3)})

    def test_no_code_within_the_band_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(MeasureError):
                corr_bench.codes_from(self.write(d, self.codes(-1, 11, {11: 875e3})))
            with self.assertRaises(MeasureError):
                corr_bench.codes_from(self.write(d, self.codes(7, 11, {7: 700e3, 11: 875e3})))
            with self.assertRaises(MeasureError):
                corr_bench.codes_from(self.write(d, self.codes(7, 11, {7: 725e3})))

    def test_compose_sets_tokens_and_one_thread(self):
        deck = corr_bench.compose("corr.sp", "/h.spice", "/n.spice", -1.5,
                                  {"@CODE@": "7", "@T_E4@": "1.7e-3", "@T_STOP@": "2400u"})
        self.assertTrue(deck.startswith("Lofter corr"))
        self.assertIn(".param skew=-1.5", deck)
        self.assertIn(".param code=7", deck)
        self.assertIn(".control\nset num_threads=1\n", deck)
        self.assertNotIn("$ROOT", deck)
        self.assertNotIn(".include lofter_logic.inc", deck)
        with self.assertRaises(MeasureError):
            corr_bench.compose("corr.sp", "/h.spice", "/n.spice", 1.5, {"@NO_SUCH@": "1"})

    def test_ngspice_error_lines(self):
        for line in ("This VVP simulation has already run and can not be reused", "Error: RHS invalid",
                     "doAnalyses: TRAN:  Timestep too small"):
            self.assertTrue(corr_bench.ERROR_LINE.search(line), line)
        self.assertFalse(corr_bench.ERROR_LINE.search("No. of Data Rows : 44026"))


if __name__ == "__main__":
    unittest.main()
