"""Figures of benches corr and corr_events, from corr_run.txt (benches/corr.sp, wrdata with one time column)
against the timelines of benches/gen_corr.py.

Levels: a line is high above 90% and low below 10% of vdd (the supply's median in the table); wake_valid's
rises are its upward crossings of vdd/2, each counted in the case window it falls in (a window runs from the
case's start to the next case's start, the last to the run's end).

Checks of both timelines (each failure printed as a '#' line):
  every case: osc_en low, and clk_osc low with no rising edge, over the case's last 4 us (the oscillator
    stopped before the next case or the code's change); the first case: osc_en low for the 3 us before it
Bench corr (the slowest code for S1 and S2, the fastest for S3 and B), with the suffix _slow or _fast by the
code of the cases they come from:
  corr_sig_edges_slow, corr_sig_edges_fast   wake_valid's rises on the signature, S1 and S3 (1 when right)
  corr_bad_edges_slow                        rises on the signature with one chip of W inverted, S2 (0)
  corr_1011_edges_fast                       rises on the 1011 burst, B (0)
  corr_case_failures_*   failed checks of the cases (0): the stop above; trim[3:0] at each case's middle equal
                         to its code (the code's frame took effect); S1 and S3: wake_valid high just before the
                         host's wake_clr (held after the stop) and low after it
  corr_unknowns_*        outputs (osc_en, wake_valid, trim0..trim3) that stay between 10% and 90% of vdd for
                         20 ns or more, at the pin or at the logic's side of its output buffer (xlogic.lg_*, where
                         the bridge shows an unknown from the logic as vdd/2), from 1 us to S3's start (_slow)
                         and from there to the end (_fast) (0)
  corr_run_khz_*         clk_osc's mean frequency in the run, from 15 to 290 us into S1 and S3 (information)
Bench corr_events (the fastest code):
  corr_event_failures    failed checks (0): the stops above, and
                         E1: osc_en low from 2 us after the frame that writes pre_en low until the frame that
                           writes it high; no rise
                         E2: osc_en low from 1 us into bias_ok's low time to its end; no rise
                         E3: no rise, and wake_valid low 1 us after wake_clr's release
                         E4: 3 us after the edge at the timeout, a clean state: osc_en high with clk_osc moving in
                           the next 5 us, or osc_en low with clk_osc low and no edge in the next 5 us; no rise
                         E5: osc_en and trim[3:0] low from 0.5 us into rst_n's low time to its end, osc_en low from
                           then until the frame that writes pre_en again; no rise
                         S4: exactly one rise, and trim[3:0] equal to the code written again after E5
  corr_unknowns          as above, from 1 us to the end (0)
  corr_run_khz           clk_osc's mean frequency, from 15 to 290 us into S4 (information)
E4 also prints '# E4: ...' with the state it ended in and its edge's time from osc_en's fall, and each case
'# NAME: ...' with the time from its last wake edge to osc_en's last fall (the stop at the timeout) and from
there to the case's end. A missing or garbled table, a case window outside the samples, or a table that does not
reach the timeline's end raises MeasureError.

    python3 benches/post_corr.py FOLDER CODE_SLOW CODE_FAST          (bench corr)
    python3 benches/post_corr.py FOLDER events CODE T_E4             (bench corr_events; T_E4 in s)
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_corr  # noqa: E402
from frames import crossings, value_at  # noqa: E402
from wrdata import MeasureError, figure  # noqa: E402

TABLE = "corr_run.txt"
EXTREMES = ("slow", "fast")
OUTPUTS = ["osc_en", "wake_valid", "trim0", "trim1", "trim2", "trim3"]
TRIMS = ["trim0", "trim1", "trim2", "trim3"]
NAMES = ["vdd", "rst_n", "tcs_n", "wake", "bias_ok", "wake_clr", "clk_osc", "osc_en", "wake_valid",
         "trim0", "trim1", "trim2", "trim3"] + [f"lg_{n}" for n in OUTPUTS]
RAIL_SHARE = 0.1
STUCK_S = 20e-9
UNKNOWN_FROM_S = 1e-6
US = 1e-6
FREQ_FROM_US, FREQ_TO_US = 15.0, 290.0


class Wave:
    """The table with its supply, and level questions on it."""

    def __init__(self, times, cols):
        self.t = times
        self.cols = cols
        values = sorted(cols["vdd"])
        self.vdd = values[len(values) // 2]
        if self.vdd <= 0.5:
            raise MeasureError(f"vdd is {self.vdd:.3g} V: no supply in the table")

    def at(self, name, t):
        return value_at(self.t, self.cols[name], t)

    def high(self, name, t):
        return self.at(name, t) > (1 - RAIL_SHARE) * self.vdd

    def low(self, name, t):
        return self.at(name, t) < RAIL_SHARE * self.vdd

    def low_over(self, name, t0, t1):
        """The line below 10% of vdd at every sample in [t0, t1] (and at both ends)."""
        if not (self.low(name, t0) and self.low(name, t1)):
            return False
        limit = RAIL_SHARE * self.vdd
        return all(v < limit for t, v in zip(self.t, self.cols[name]) if t0 <= t <= t1)

    def rises(self, name, t0, t1):
        return [t for t in crossings(self.t, self.cols[name], self.vdd / 2, rising=True) if t0 <= t < t1]


def windows(tl):
    """{case: (start_s, end_s)}: from the case's start to the next case's start (the run's end for the last)."""
    cases = tl.cases
    out = {}
    for k, c in enumerate(cases):
        end = cases[k + 1].start if k + 1 < len(cases) else tl.tstop
        out[c.name] = (c.start * US, end * US)
    return out


def stuck_between_rails(times, values, vdd, start, end=math.inf):
    """True if values stay between 10% and 90% of vdd for STUCK_S or more, beginning in [start, end)."""
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    run_start = None
    for t, v in zip(times, values):
        if t < start:
            continue
        if low < v < high:
            if run_start is None:
                if t >= end:
                    return False
                run_start = t
            if t - run_start >= STUCK_S:
                return True
        else:
            run_start = None
            if t >= end:
                return False
    return False


def unknowns(times, cols, vdd, start, end=math.inf):
    """Outputs seen between the rails for STUCK_S or more (at the pin or the bridge), beginning in [start, end)."""
    return sum(any(stuck_between_rails(times, cols[n], vdd, start, end) for n in (name, "lg_" + name))
               for name in OUTPUTS)


class Run:
    """One run's table against its timeline: windows, rises, and the checks common to both benches."""

    def __init__(self, times, cols, tl):
        self.w = Wave(times, cols)
        self.tl = tl
        if times[-1] < tl.tstop * US * (1 - 1e-6):
            raise MeasureError(f"the table ends at {times[-1]:.6g} s, before the timeline's {tl.tstop:g} us")
        self.win = windows(tl)
        self.notes = []

    def rises(self, name):
        a, b = self.win[name]
        return len(self.w.rises("wake_valid", a, b))

    def stopped(self, case):
        """osc_en low and clk_osc low and still over the case's last STOPPED_US."""
        a, b = self.win[case.name]
        t0 = b - gen_corr.STOPPED_US * US
        w = self.w
        return w.low_over("osc_en", t0, b) and w.low_over("clk_osc", t0, b) and not w.rises("clk_osc", t0, b)

    def stop_note(self, case):
        a, b = self.win[case.name]
        w = self.w
        t0 = b - gen_corr.STOPPED_US * US
        edges = [t for t in crossings(w.t, w.cols["wake"], w.vdd / 2, rising=True) if a <= t < t0]
        edges += [t for t in crossings(w.t, w.cols["wake"], w.vdd / 2, rising=False) if a <= t < t0]
        falls = [t for t in crossings(w.t, w.cols["osc_en"], w.vdd / 2, rising=False) if a <= t < b]
        if not falls:
            self.notes.append(f"{case.name}: osc_en did not fall in the case")
        elif edges and falls[-1] > max(edges):
            self.notes.append(f"{case.name}: osc_en fell {(falls[-1] - max(edges)) / US:.2f} us after the last "
                              f"wake edge, {(b - falls[-1]) / US:.2f} us before the case's end")
        else:
            self.notes.append(f"{case.name}: osc_en fell {(falls[-1] - a) / US:.2f} us into the case, before "
                              "its last wake edge")

    def trim_is(self, t, code):
        return all((self.w.high if code >> k & 1 else self.w.low)(f"trim{k}", t) for k in range(4))

    def khz(self, case):
        """clk_osc's mean frequency from FREQ_FROM_US to FREQ_TO_US into the case (kHz), or None."""
        a = case.start * US
        edges = self.w.rises("clk_osc", a + FREQ_FROM_US * US, a + FREQ_TO_US * US)
        if len(edges) < 10:
            return None
        return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e3


def measure_main(times, cols, codes):
    """Bench corr: ({figure: value}, [lines]) of one run; codes = {'slow': code, 'fast': code}."""
    tl = gen_corr.MAIN
    r = Run(times, cols, tl)
    w = r.w
    fails = {ext: [] for ext in EXTREMES}

    def check(ext, ok, what):
        if not ok:
            fails[ext].append(what)

    first = tl.cases[0]
    check(first.code, w.low_over("osc_en", (first.start - 3) * US, first.start * US),
          f"{first.name}: osc_en not low before the first case")
    for case in tl.cases:
        ext = case.code
        r.stop_note(case)
        check(ext, r.stopped(case), f"{case.name}: the oscillator not stopped in the case's last "
                                    f"{gen_corr.STOPPED_US:g} us")
        mid = (case.start + case.length / 2) * US
        check(ext, r.trim_is(mid, codes[ext]), f"{case.name}: trim[3:0] not the {ext} code {codes[ext]}")
    for name in ("S1", "S3"):
        case = tl.case(name)
        c0 = (case.end - gen_corr.CLEAR_US[0]) * US
        check(case.code, w.high("wake_valid", c0 - 0.2 * US), f"{name}: wake_valid not high (held after the "
                                                               "stop) before the host's wake_clr")
        check(case.code, w.low("wake_valid", case.end * US - 0.5 * US), f"{name}: wake_valid not cleared by "
                                                                         "wake_clr")
    split = tl.case("S3").start * US
    found = {
        "corr_sig_edges_slow": r.rises("S1"), "corr_bad_edges_slow": r.rises("S2"),
        "corr_case_failures_slow": len(fails["slow"]),
        "corr_unknowns_slow": unknowns(times, cols, w.vdd, UNKNOWN_FROM_S, split),
        "corr_sig_edges_fast": r.rises("S3"), "corr_1011_edges_fast": r.rises("B"),
        "corr_case_failures_fast": len(fails["fast"]),
        "corr_unknowns_fast": unknowns(times, cols, w.vdd, split),
    }
    for ext, name in (("slow", "S1"), ("fast", "S3")):
        f = r.khz(tl.case(name))
        if f is None:
            r.notes.append(f"{name}: too few clk_osc edges to give its frequency")
        else:
            found[f"corr_run_khz_{ext}"] = f
    lines = [f"# {ext}: {f}" for ext in EXTREMES for f in fails[ext]] + ["# " + n for n in r.notes]
    return found, lines


def measure_events(times, cols, code, t_e4):
    """Bench corr_events: ({figure: value}, [lines]); code is the code written, t_e4 E4's edge at the timeout
    (s)."""
    tl = gen_corr.EVENTS
    r = Run(times, cols, tl)
    w = r.w
    win = r.win
    fails = []
    notes = r.notes

    def check(ok, what):
        if not ok:
            fails.append(what)

    def no_rise(name):
        n = r.rises(name)
        check(n == 0, f"{name}: {n} wake_valid rises")

    first = tl.cases[0]
    check(w.low_over("osc_en", (first.start - 3) * US, first.start * US),
          f"{first.name}: osc_en not low before the first case")
    for case in tl.cases:
        r.stop_note(case)
        check(r.stopped(case), f"{case.name}: the oscillator not stopped in the case's last "
                               f"{gen_corr.STOPPED_US:g} us")

    # E1: pre_en written low, then high
    frames = tl.frames
    off_end = frames[1][0] * US + gen_corr.FRAME_BITS * 0.1 * US
    on_start = frames[2][0] * US
    check(w.low_over("osc_en", off_end + 2 * US, on_start), "E1: osc_en not low while pre_en is low")
    no_rise("E1")

    # E2: bias_ok low
    b0, b1 = tl.bias_low[1]
    check(w.low_over("osc_en", b0 * US + 1 * US, b1 * US), "E2: osc_en not low while bias_ok is low")
    no_rise("E2")

    # E3: wake_clr held through the match, released with the oscillator running
    release = tl.clr_high[0][1] * US
    no_rise("E3")
    check(w.low("wake_valid", release + 1 * US), "E3: wake_valid not low after wake_clr's release")

    # E4: a wake edge at the timeout
    e4 = win["E4"]
    if not e4[0] < t_e4 < e4[1]:
        raise MeasureError(f"E4's edge at {t_e4 / US:.3f} us lies outside its case")
    t3 = t_e4 + 3 * US
    edges = w.rises("clk_osc", t3, t3 + 5 * US)
    falls = [t for t in crossings(w.t, w.cols["osc_en"], w.vdd / 2, rising=False) if e4[0] <= t < t3]
    if falls:
        notes.append(f"E4: the edge at the timeout {(t_e4 - falls[0]) / US:+.3f} us from osc_en's fall at the "
                     "timeout")
    if w.high("osc_en", t3):
        notes.append(f"E4: the latch ended running (osc_en high, {len(edges)} clk_osc edges in 5 us)")
        check(len(edges) > 0, "E4: osc_en high but clk_osc still")
    elif w.low("osc_en", t3):
        notes.append("E4: the latch ended stopped (osc_en low)")
        check(w.low_over("clk_osc", t3, t3 + 5 * US) and not edges, "E4: osc_en low but clk_osc moving")
    else:
        check(False, "E4: osc_en between the rails after the edge at the timeout")
    no_rise("E4")

    # E5: rst_n low mid-signature; pre_en and trim cleared until written again
    r0, r1 = tl.rst_low[1]
    for name in ["osc_en"] + TRIMS:
        check(w.low_over(name, r0 * US + 0.5 * US, r1 * US), f"E5: {name} not low while rst_n is low")
    check(w.low_over("osc_en", r1 * US, frames[3][0] * US), "E5: osc_en not low after rst_n (pre_en cleared)")
    no_rise("E5")

    # S4: the clean signature after the events, at the code written again
    s4 = tl.case("S4")
    n = r.rises("S4")
    check(n == 1, f"S4: {n} wake_valid rises on the clean signature after the events (1 expected)")
    check(r.trim_is((s4.start + s4.length / 2) * US, code), f"S4: trim[3:0] not the code {code}")

    found = {"corr_event_failures": len(fails), "corr_unknowns": unknowns(times, cols, w.vdd, UNKNOWN_FROM_S)}
    f = r.khz(s4)
    if f is None:
        notes.append("S4: too few clk_osc edges to give its frequency")
    else:
        found["corr_run_khz"] = f
    return found, ["# " + f for f in fails] + ["# " + n for n in notes]


def read_single_scale(path, names):
    """(times, {name: values}) of a wrdata table written with wr_singlescale: a time column, then one column
    per vector, in the order of names. A missing file, a short or garbled row, or fewer than two rows fails."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    times = []
    cols = {n: [] for n in names}
    for k, line in enumerate(text.split("\n"), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(names) + 1:
            raise MeasureError(f"{path}:{k}: {len(parts)} columns where {len(names) + 1} were expected")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number: {line.strip()[:60]}") from e
        if any(v != v or v in (float("inf"), float("-inf")) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf in the table")
        times.append(vals[0])
        for name, v in zip(names, vals[1:]):
            cols[name].append(v)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return times, cols


def measure_main_file(folder, codes):
    times, cols = read_single_scale(os.path.join(folder, TABLE), NAMES)
    return measure_main(times, cols, codes)


def measure_events_file(folder, code, t_e4):
    times, cols = read_single_scale(os.path.join(folder, TABLE), NAMES)
    return measure_events(times, cols, code, t_e4)


def main(argv):
    try:
        if len(argv) == 3:
            found, lines = measure_main_file(argv[0], {"slow": int(argv[1]), "fast": int(argv[2])})
        elif len(argv) == 4 and argv[1] == "events":
            found, lines = measure_events_file(argv[0], int(argv[2]), float(argv[3]))
        else:
            print("post_corr: usage: post_corr.py FOLDER CODE_SLOW CODE_FAST | FOLDER events CODE T_E4_S",
                  file=sys.stderr)
            return 1
    except (MeasureError, ValueError) as e:
        print(f"post_corr: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in found.items():
        figure(name, value, "{:d}" if isinstance(value, int) else "{:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
