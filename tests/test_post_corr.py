"""Tests of benches/post_corr.py (the figures of benches corr and corr_events) and of benches/corr_bench.py's
own steps (codes, deck composition), on waveforms built here from the timelines of benches/gen_corr.py."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import corr_bench  # noqa: E402
import gen_corr  # noqa: E402
import ngrun  # noqa: E402
import post_corr  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VDD = 1.8
US = 1e-6
CODES = {"slow": 7, "fast": 11}
PERIOD = {"slow": 1.375 * US, "fast": 1.16 * US}      # 727.3 and 862.1 kHz
STOP_AFTER_US = {"slow": 43.0, "fast": 37.0}          # the timeout: last wake edge to osc_en's fall
FRAME_US = 1.7                                        # a write frame's length, tclk's last period included
MAIN = gen_corr.MAIN
EVENTS = gen_corr.EVENTS
T_E4 = EVENTS.e4_last_fall() * US + 30.5 * PERIOD["fast"]


class Wave:
    """A right run of a timeline as level intervals (s); tests change it, then sample it."""

    def __init__(self, tl):
        self.tl = tl
        self.high = {name: [] for name in post_corr.NAMES}
        self.high["vdd"] = [(0, 1)]
        self.high["rst_n"] = self.complement(tl.rst_low)
        self.high["bias_ok"] = self.complement(tl.bias_low)
        self.high["wake_clr"] = [(a * US, b * US) for a, b in tl.clr_high]
        self.high["wake"] = [(a * US, b * US) for a, b in tl.wake_runs()]
        self.period = []      # (from, to, period) of clk_osc while osc_en is high
        self.stuck = {}       # name: (from, to) at vdd/2

    def complement(self, spans):
        out, t = [], 0.0
        for a, b in spans:
            if a * US > t:
                out.append((t, a * US))
            t = b * US
        return out + [(t, 1)]

    def osc(self, a, b, code="fast"):
        self.high["osc_en"].append((a, b))
        self.period.append((a, b, PERIOD[code]))

    def trim(self, spans, code):
        for k in range(4):
            if CODES[code] >> k & 1:
                self.high[f"trim{k}"] += spans

    def sample(self, t_end=None, step=0.1 * US):
        t_end = self.tl.tstop * US if t_end is None else t_end
        times = [k * step for k in range(int(round(t_end / step)) + 1)]
        for a, b, period in self.period:
            k = 0
            while a + k * period / 2 < b:
                times.append(a + k * period / 2 + 1e-9)
                k += 1
        for a, b in self.stuck.values():
            times += [a + 1e-9, b - 1e-9]
        times = sorted(t for t in set(times) if t <= t_end)
        cols = {}
        for name in post_corr.NAMES:
            base = name[3:] if name.startswith("lg_") else name
            vals = []
            for t in times:
                v = VDD if any(a <= t < b for a, b in self.high[base]) else 0.0
                if base == "clk_osc":
                    v = 0.0
                    for a, b, period in self.period:
                        if a <= t < b and ((t - a) % period) < period / 2:
                            v = VDD
                if name in self.stuck and self.stuck[name][0] <= t <= self.stuck[name][1]:
                    v = VDD / 2
                vals.append(v)
            cols[name] = vals
        return times, cols


def main_run():
    """Bench corr: the oscillator runs from each case's first edge to its timeout, wake_valid rises on S1 and S3
    and holds until the host's wake_clr, trim is the slowest code and then the fastest."""
    run = Wave(MAIN)
    for c in MAIN.cases:
        run.osc(c.start * US + 0.5 * US, (c.last_edge() + STOP_AFTER_US[c.code]) * US, c.code)
    for name in ("S1", "S3"):
        c = MAIN.case(name)
        run.high["wake_valid"].append(((c.start + 303) * US, (c.end - gen_corr.CLEAR_US[0]) * US + 20e-9))
    change = MAIN.frames[1][0] + FRAME_US
    run.trim([((MAIN.frames[0][0] + FRAME_US) * US, change * US)], "slow")
    run.trim([(change * US, 1)], "fast")
    return run


def events_run():
    """Bench corr_events at the fastest code: every event as it should go, E4's latch ending stopped."""
    run = Wave(EVENTS)
    f = EVENTS.frames
    b0, b1 = EVENTS.bias_low[1]
    r0, _ = EVENTS.rst_low[1]
    for c in EVENTS.cases:
        a = c.start * US + 0.5 * US
        if c.name == "E1":
            run.osc(a, (f[1][0] + FRAME_US + 0.5) * US, "fast")
        elif c.name == "E2":
            run.osc(a, b0 * US)
            run.osc((b1 + 1) * US, (b1 + 40) * US, "fast")
        elif c.name == "E4":
            run.osc(a, T_E4 - 1 * US, "fast")
        elif c.name == "E5":
            run.osc(a, r0 * US, "fast")
        else:
            run.osc(a, (c.last_edge() + STOP_AFTER_US["fast"]) * US, "fast")
    s4 = EVENTS.case("S4")
    run.high["wake_valid"].append(((s4.start + 303) * US, 1))
    run.trim([((f[0][0] + FRAME_US) * US, r0 * US), ((f[3][0] + FRAME_US) * US, 1)], "fast")
    return run


def measure_main(run, **kw):
    times, cols = run.sample(**kw)
    return post_corr.measure_main(times, cols, CODES)


def measure_events(run, t_e4=T_E4, **kw):
    times, cols = run.sample(**kw)
    return post_corr.measure_events(times, cols, CODES["fast"], t_e4)


class MainFigures(unittest.TestCase):
    def test_right_run(self):
        found, lines = measure_main(main_run())
        self.assertEqual({k: v for k, v in found.items() if not k.startswith("corr_run_khz")},
                         {"corr_sig_edges_slow": 1, "corr_bad_edges_slow": 0, "corr_case_failures_slow": 0,
                          "corr_unknowns_slow": 0, "corr_sig_edges_fast": 1, "corr_1011_edges_fast": 0,
                          "corr_case_failures_fast": 0, "corr_unknowns_fast": 0}, lines)
        self.assertEqual(len(lines), len(MAIN.cases), lines)
        self.assertIn("S1: osc_en fell 43.00 us after the last wake edge", lines[0])

    def test_clock_frequency_of_each_extreme(self):
        found, _ = measure_main(main_run())
        self.assertAlmostEqual(found["corr_run_khz_slow"], 727.27, delta=0.2)
        self.assertAlmostEqual(found["corr_run_khz_fast"], 862.07, delta=0.2)

    def test_rises_are_counted_in_their_cases(self):
        run = main_run()
        s1, s2, b = MAIN.case("S1"), MAIN.case("S2"), MAIN.case("B")
        run.high["wake_valid"] += [((s1.start + 290) * US, (s1.start + 291) * US),
                                   ((s2.start + 310) * US, (s2.start + 330) * US),
                                   ((b.start + 50) * US, (b.start + 60) * US), ((b.start + 70) * US, 1)]
        run.high["wake_valid"].sort()
        found, _ = measure_main(run)
        self.assertEqual((found["corr_sig_edges_slow"], found["corr_bad_edges_slow"],
                          found["corr_sig_edges_fast"], found["corr_1011_edges_fast"]), (2, 1, 1, 2))

    def test_no_rise_on_the_fast_signature(self):
        run = main_run()
        run.high["wake_valid"] = run.high["wake_valid"][:1]
        found, lines = measure_main(run)
        self.assertEqual((found["corr_sig_edges_slow"], found["corr_sig_edges_fast"]), (1, 0))
        self.assertEqual(found["corr_case_failures_fast"], 1)
        self.assertEqual(found["corr_case_failures_slow"], 0)
        self.assertIn("fast: S3: wake_valid not high", lines[0])

    def test_oscillator_running_into_a_case_end_fails_that_extreme(self):
        for name, ext, other in (("S2", "slow", "fast"), ("B", "fast", "slow")):
            run = main_run()
            c = MAIN.case(name)
            run.osc((c.end - 10) * US, (c.end - 2) * US, c.code)
            found, lines = measure_main(run)
            self.assertEqual(found[f"corr_case_failures_{ext}"], 1, lines)
            self.assertEqual(found[f"corr_case_failures_{other}"], 0, lines)
            self.assertIn(f"{ext}: {name}: the oscillator not stopped", lines[0])

    def test_fast_code_not_written_fails_fast(self):
        run = main_run()
        for k in range(4):
            run.high[f"trim{k}"] = []
        run.trim([((MAIN.frames[0][0] + FRAME_US) * US, 1)], "slow")
        found, lines = measure_main(run)
        self.assertEqual(found["corr_case_failures_slow"], 0, lines)
        self.assertEqual(found["corr_case_failures_fast"], 2, lines)      # at S3 and B
        self.assertTrue(lines[0].startswith("# fast: S3: trim[3:0] not the fast code 11"), lines)

    def test_wake_valid_not_cleared_by_the_host_fails(self):
        run = main_run()
        s1 = MAIN.case("S1")
        run.high["wake_valid"][0] = ((s1.start + 303) * US, (s1.end + 5) * US)
        found, lines = measure_main(run)
        self.assertEqual(found["corr_case_failures_slow"], 1, lines)
        self.assertIn("S1: wake_valid not cleared by wake_clr", lines[0])

    def test_unknowns_counted_in_their_extreme(self):
        for t, name, ext, other in ((500, "lg_wake_valid", "slow", "fast"), (900, "trim2", "fast", "slow")):
            run = main_run()
            run.stuck[name] = (t * US, t * US + 50e-9)
            found, _ = measure_main(run)
            self.assertEqual((found[f"corr_unknowns_{ext}"], found[f"corr_unknowns_{other}"]), (1, 0))
        run = main_run()
        run.stuck["trim2"] = (900 * US, 900 * US + 10e-9)
        found, _ = measure_main(run)
        self.assertEqual(found["corr_unknowns_fast"], 0)

    def test_short_table_fails(self):
        times, cols = main_run().sample(t_end=(MAIN.tstop - 20) * US)
        with self.assertRaises(MeasureError):
            post_corr.measure_main(times, cols, CODES)

    def test_windows_follow_the_timeline(self):
        win = post_corr.windows(MAIN)
        self.assertEqual(list(win), ["S1", "S2", "S3", "B"])
        self.assertAlmostEqual(win["S1"][0], gen_corr.FIRST_CASE_AT * US)
        self.assertAlmostEqual(win["S1"][1], win["S2"][0])
        self.assertAlmostEqual(win["B"][1], MAIN.tstop * US)


class EventFigures(unittest.TestCase):
    def test_right_run(self):
        found, lines = measure_events(events_run())
        self.assertEqual(found["corr_event_failures"], 0, lines)
        self.assertEqual(found["corr_unknowns"], 0)
        self.assertAlmostEqual(found["corr_run_khz"], 862.07, delta=0.2)
        self.assertIn("# E4: the latch ended stopped (osc_en low)", lines)
        self.assertFalse([ln for ln in lines if "not" in ln or "rises" in ln], lines)

    def test_oscillator_on_with_pre_en_low_fails_e1(self):
        run = events_run()
        f = EVENTS.frames
        run.osc((f[1][0] + 10) * US, (f[1][0] + 12) * US)
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertTrue(lines[0].startswith("# E1: osc_en not low"), lines)

    def test_oscillator_on_while_bias_ok_low_fails_e2(self):
        run = events_run()
        b0, _ = EVENTS.bias_low[1]
        run.osc((b0 + 5) * US, (b0 + 6) * US)
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertTrue(lines[0].startswith("# E2: osc_en not low"), lines)

    def test_rise_with_wake_clr_held_fails_e3(self):
        run = events_run()
        release = EVENTS.clr_high[0][1]
        run.high["wake_valid"].insert(0, ((release + 0.5) * US, (release + 20) * US))
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 2, lines)
        self.assertIn("# E3: 1 wake_valid rises", lines)
        self.assertIn("# E3: wake_valid not low after wake_clr's release", lines)

    def test_e4_running_with_a_clock_passes_and_without_fails(self):
        run = events_run()
        run.osc(T_E4 + 0.5 * US, T_E4 + 50 * US)
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 0, lines)
        self.assertTrue(any(ln.startswith("# E4: the latch ended running") for ln in lines), lines)
        run = events_run()
        run.high["osc_en"].append((T_E4 + 0.5 * US, T_E4 + 50 * US))
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1, lines)
        self.assertIn("# E4: osc_en high but clk_osc still", lines)

    def test_trim_kept_through_rst_n_fails_e5(self):
        run = events_run()
        run.high["trim0"] = [(7 * US, 1)]
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertIn("E5: trim0 not low", lines[0])

    def test_oscillator_started_after_rst_n_fails_e5(self):
        run = events_run()
        _, r1 = EVENTS.rst_low[1]
        run.osc((r1 + 8) * US, (r1 + 20) * US)
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertIn("E5: osc_en not low after rst_n", lines[0])

    def test_no_rise_after_the_events_fails_s4(self):
        run = events_run()
        run.high["wake_valid"] = []
        found, lines = measure_events(run)
        self.assertEqual(found["corr_event_failures"], 1)
        self.assertIn("S4: 0 wake_valid rises", lines[0])

    def test_unknown_output(self):
        run = events_run()
        run.stuck["lg_osc_en"] = (300 * US, 300 * US + 30e-9)
        found, _ = measure_events(run)
        self.assertEqual(found["corr_unknowns"], 1)

    def test_e4_edge_outside_its_case_fails(self):
        times, cols = events_run().sample()
        with self.assertRaises(MeasureError):
            post_corr.measure_events(times, cols, CODES["fast"], 100 * US)


class Tables(unittest.TestCase):
    def test_missing_and_garbled_tables_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(MeasureError):
                post_corr.measure_main_file(d, CODES)
            with self.assertRaises(MeasureError):
                post_corr.measure_events_file(d, 11, T_E4)
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                f.write("0 1.8 0 0\n1e-9 1.8 garbled\n")
            with self.assertRaises(MeasureError):
                post_corr.measure_main_file(d, CODES)
            row = " ".join(["0"] * (len(post_corr.NAMES) + 1))
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                f.write(row + "\n" + row.replace("0", "x", 1) + "\n")
            with self.assertRaises(MeasureError):
                post_corr.measure_events_file(d, 11, T_E4)

    def test_no_supply_fails(self):
        run = main_run()
        run.high["vdd"] = []
        times, cols = run.sample()
        with self.assertRaises(MeasureError):
            post_corr.measure_main(times, cols, CODES)

    def test_table_round_trip(self):
        times, cols = main_run().sample()
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, post_corr.TABLE), "w") as f:
                for i, t in enumerate(times):
                    f.write(" ".join([f"{t:.9e}"] + [f"{cols[n][i]:.6e}" for n in post_corr.NAMES]) + "\n")
            found, _ = post_corr.measure_main_file(d, CODES)
        self.assertEqual((found["corr_sig_edges_slow"], found["corr_sig_edges_fast"]), (1, 1))
        self.assertEqual((found["corr_case_failures_slow"], found["corr_case_failures_fast"]), (0, 0))


class Timeline(unittest.TestCase):
    def test_committed_includes_are_the_generators(self):
        for tl in gen_corr.TIMELINES.values():
            with open(os.path.join(HERE, "..", "benches", tl.include())) as f:
                self.assertEqual(f.read(), gen_corr.render(tl, "python3 benches/gen_corr.py"), tl.name)

    def test_signature_runs(self):
        # lead-in 1010 and W: 2 + 8 high runs; W's first run of three ones starts at chip 4
        runs = gen_corr.chip_runs(0.0, gen_corr.signature())
        self.assertEqual(len(runs), 10)
        self.assertEqual(runs[2], (40.0, 70.0))
        self.assertEqual(runs[-1], (280.0, 300.0))
        inverted = gen_corr.signature(gen_corr.INVERT_CHIP)
        self.assertEqual(sum(a != b for a, b in zip(inverted, gen_corr.signature())), 1)

    def test_edge_error_long_highs_on_the_slowest_and_long_lows_on_the_fastest(self):
        self.assertEqual([(c.name, c.code, c.sign) for c in MAIN.cases],
                         [("S1", "slow", 1), ("S2", "slow", 1), ("S3", "fast", -1), ("B", "fast", -1)])
        text = " ".join(gen_corr.render(MAIN, "x").replace("+ ", "").split())
        s1, s3 = MAIN.case("S1").start, MAIN.case("S3").start
        self.assertIn(f"{s1:.4f}u 0 {s1 + 0.002:.4f}u {{vdd}} {{{s1 + 10:.4f}e-6+sk}} {{vdd}}", text)
        self.assertIn(f"{s3:.4f}u 0 {s3 + 0.002:.4f}u {{vdd}} {{{s3 + 10:.4f}e-6-sk}} {{vdd}}", text)
        self.assertIn(".param skew_us=1.5", text)
        self.assertEqual(MAIN.case("S3").runs()[0], (s3, s3 + 8.5))
        self.assertTrue(all(c.sign == -1 and c.code == "fast" for c in EVENTS.cases))

    def test_cases_outlast_the_timeout(self):
        # each case ends at least the latest stop (32 clocks at 720 kHz on the slowest code, 800 kHz on the
        # fastest) and the 4 us stopped span after its last edge; no more than 2 us beyond that
        for tl in (MAIN, EVENTS):
            for c in tl.cases:
                f = 720e3 if c.code == "slow" else 800e3
                spare = c.end - c.last_edge() - 32 / f * 1e6 - gen_corr.STOPPED_US
                if c.name not in ("E1", "E2", "E4", "E5"):
                    self.assertTrue(0 < spare <= 2.0, (tl.name, c.name, spare))
        self.assertEqual([c.length for c in MAIN.cases], [351.0, 351.0, 344.0, 84.0])
        self.assertEqual(MAIN.tstop, 1140.0)

    def test_frames_and_codes(self):
        self.assertEqual(MAIN.frames, [(6.0, 0x4100, "slow"), (MAIN.case("S2").end - 3, 0x4100, "fast")])
        self.assertEqual([(w, c) for _, w, c in EVENTS.frames],
                         [(0x4100, "fast"), (0x4000, "fast"), (0x4100, "fast"), (0x4100, "fast")])
        lines = {ln.name: ln for ln in gen_corr.frame_lines(MAIN)}
        # each trim slot is high once in each frame of its code, for one bit (100 ns)
        for code in ("slow", "fast"):
            for k in range(4):
                pts = lines[f"tsi_{code}{k}"].points
                changes = list(zip(pts[1::2], pts[2::2]))
                highs = [(up[1][0], down[0][0]) for up, down in zip(changes[0::2], changes[1::2])]
                self.assertEqual(len(highs), 1, (code, k))
                self.assertAlmostEqual(highs[0][1] - highs[0][0], 100_000, delta=3000)
        self.assertNotIn("tsi_slow0", {ln.name for ln in gen_corr.frame_lines(EVENTS)})

    def test_stop_and_clear_inside_each_case_end(self):
        for a, b in MAIN.clr_high:
            self.assertTrue(any(c.end - 4 <= a < b < c.end for c in MAIN.cases), (a, b))
        self.assertEqual(len(MAIN.clr_high), 3)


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
            with self.assertRaises(MeasureError):
                corr_bench.codes_from(self.write(d, self.codes(7, 11, {7: 725e3, 11: 890e3})))

    def test_compose_sets_tokens_and_one_thread(self):
        subs = {"@TIMELINE@": MAIN.include(), "@CODE_SLOW@": "7", "@CODE_FAST@": "11", "@T_STOP@": "1140u"}
        deck = corr_bench.compose("corr.sp", "/h.spice", "/n.spice", subs)
        self.assertTrue(deck.startswith("Lofter corr"))
        self.assertIn(".param code_slow=7", deck)
        self.assertIn(".param code_fast=11", deck)
        self.assertIn("vwk_a wk_src 0 pwl(", deck)
        self.assertNotIn("vwk_b", deck)
        self.assertIn(".control\nset num_threads=1\n", deck)
        self.assertNotIn("$ROOT", deck)
        self.assertNotIn(".include lofter_logic.inc", deck)
        events = dict(subs, **{"@TIMELINE@": EVENTS.include(), "@T_E4@": "7.5e-4"})
        deck = corr_bench.compose("corr.sp", "/h.spice", "/n.spice", events)
        self.assertIn(".param te4=7.5e-4", deck)
        self.assertIn("bwk_src wk_src 0 v=max(v(wk_a),v(wk_b))", deck)
        with self.assertRaises(MeasureError):       # the events timeline without its edge
            corr_bench.compose("corr.sp", "/h.spice", "/n.spice",
                               {k: v for k, v in events.items() if k != "@T_E4@"})
        with self.assertRaises(MeasureError):
            corr_bench.compose("corr.sp", "/h.spice", "/n.spice", dict(subs, **{"@NO_SUCH@": "1"}))

    def test_ngspice_error_lines(self):
        for line in ("This VVP simulation has already run and can not be reused", "Error: RHS invalid",
                     "doAnalyses: TRAN:  Timestep too small"):
            self.assertTrue(ngrun.ERROR_LINE.search(line), line)
        self.assertFalse(ngrun.ERROR_LINE.search("No. of Data Rows : 44026"))

    def test_ngrun_finish_fails(self):
        # a run that exits non-zero, one whose log holds an error line, one that wrote no table: each fails
        cases = [("exit 3", [], "exit"), ("echo 'Error: RHS invalid'", [], "reported"),
                 ("true", ["t.txt"], "wrote no")]
        for cmd, tables, word in cases:
            with tempfile.TemporaryDirectory() as d:
                log = open(os.path.join(d, "r.log"), "w")
                proc = subprocess.Popen(["sh", "-c", cmd], stdout=log, stderr=subprocess.STDOUT)
                with self.assertRaises(MeasureError) as e:
                    ngrun.finish(d, "r", proc, log, tables)
                self.assertIn(word, str(e.exception))
        with tempfile.TemporaryDirectory() as d:
            open(os.path.join(d, "t.txt"), "w").close()
            log = open(os.path.join(d, "r.log"), "w")
            proc = subprocess.Popen(["sh", "-c", "echo 'No. of Data Rows : 44026'"], stdout=log)
            ngrun.finish(d, "r", proc, log, ["t.txt"])

    def test_usage(self):
        self.assertEqual(corr_bench.main(["nonsense"]), 1)


if __name__ == "__main__":
    unittest.main()
