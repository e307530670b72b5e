"""Figures of bench corr at one trim extreme, from corr_run.txt (benches/corr.sp, wrdata with one time column)
against the timeline of benches/gen_corr.py.

Levels: a line is high above 90% and low below 10% of vdd (the supply's median in the table); wake_valid's
rises are its upward crossings of vdd/2, each counted in the case window it falls in (a window runs from the
case's start to the next case's start).

  corr_sig_edges       wake_valid's rises in S1, the clean signature (1 when right)
  corr_bad_edges       rises in S2, the signature with one chip of W inverted (0)
  corr_1011_edges      rises in B, the 1011 burst (0)
  corr_event_failures  failed event checks (0), each printed as a '#' line:
                       S1: wake_valid high and osc_en low (the oscillator stopped, clk_osc low with no edge for
                         the 5 us before) just before the host's wake_clr, and low after it
                       E1: osc_en low from 2 us after the frame that writes pre_en low until the frame that writes
                         it high; no rise
                       E2: osc_en low from 1 us into bias_ok's low time to its end; no rise
                       E3: no rise, and wake_valid low after wake_clr's release
                       E4: 3 us after the edge at the timeout, a clean state: osc_en high with clk_osc moving in the
                         next 5 us, or osc_en low with clk_osc low and no edge in the next 5 us; no rise
                       E5: osc_en and trim[3:0] low from 0.5 us into rst_n's low time to its end; no rise
                       S4: exactly one rise
                       every case: osc_en low 1 us before its start (the oscillator stopped after the case before)
  corr_unknowns        outputs (osc_en, wake_valid, trim0..trim3) that stay between 10% and 90% of vdd for 20 ns or
                       more from 1 us on, at the pin or at the logic's side of its output buffer (xlogic.lg_*,
                       where the bridge shows an unknown from the logic as vdd/2) (0)
The E4 case also prints '# E4: ...' with the state it ended in. A missing or garbled table, a case window
outside the samples, or a table that does not reach the timeline's end raises MeasureError.

    python3 benches/post_corr.py FOLDER T_E4   (FOLDER/corr_run.txt; T_E4: E4's edge at the timeout, s)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_corr  # noqa: E402
from frames import crossings, value_at  # noqa: E402
from wrdata import MeasureError, figure  # noqa: E402

TABLE = "corr_run.txt"
OUTPUTS = ["osc_en", "wake_valid", "trim0", "trim1", "trim2", "trim3"]
NAMES = ["vdd", "rst_n", "tcs_n", "wake", "bias_ok", "wake_clr", "clk_osc", "osc_en", "wake_valid",
         "trim0", "trim1", "trim2", "trim3"] + [f"lg_{n}" for n in OUTPUTS]
RAIL_SHARE = 0.1
STUCK_S = 20e-9
UNKNOWN_FROM_S = 1e-6
US = 1e-6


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


def windows():
    """{case: (start_s, end_s)}: from the case's start to the next case's start (the run's end for the last)."""
    cases = gen_corr.CASES
    out = {}
    for k, (name, start, _) in enumerate(cases):
        end = cases[k + 1][1] if k + 1 < len(cases) else gen_corr.TSTOP_US
        out[name] = (start * US, end * US)
    return out


def stuck_between_rails(times, values, vdd, start):
    """True if values stay between 10% and 90% of vdd for STUCK_S or more after start."""
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    run_start = None
    for t, v in zip(times, values):
        if t < start:
            continue
        if low < v < high:
            if run_start is None:
                run_start = t
            if t - run_start >= STUCK_S:
                return True
        else:
            run_start = None
    return False


def measure(times, cols, t_e4):
    """{figure: value} and [failure lines] of one run; t_e4 is E4's edge at the timeout (s)."""
    w = Wave(times, cols)
    if times[-1] < gen_corr.TSTOP_US * US * (1 - 1e-6):
        raise MeasureError(f"the table ends at {times[-1]:.6g} s, before the timeline's {gen_corr.TSTOP_US} us")
    win = windows()
    fails = []
    notes = []

    def check(ok, what):
        if not ok:
            fails.append(what)

    def rises_in(case_name):
        a, b = win[case_name]
        return len(w.rises("wake_valid", a, b))

    # the oscillator stopped at each case's start
    for name, (a, _) in win.items():
        check(w.low("osc_en", a - 1 * US), f"{name}: osc_en not low 1 us before the case ({a / US:.1f} us)")

    # S1: one rise, hold once stopped, cleared by the host
    sig = rises_in("S1")
    c0, c1 = gen_corr.HOST_CLEAR[0] * US, gen_corr.HOST_CLEAR[1] * US
    check(w.high("wake_valid", c0 - 0.5 * US), "S1: wake_valid not high before the host's wake_clr")
    check(w.low_over("osc_en", c0 - 5 * US, c0), "S1: osc_en not low (oscillator running) before wake_clr")
    check(w.low_over("clk_osc", c0 - 5 * US, c0), "S1: clk_osc not low and still before wake_clr")
    check(w.low("wake_valid", c1 + 1 * US), "S1: wake_valid not cleared by wake_clr")

    bad = rises_in("S2")
    b1011 = rises_in("B")

    # E1: pre_en written low, then high
    frames = gen_corr.frames()
    off_end = frames[1][0] * US + gen_corr.FRAME_BITS * 0.1 * US
    on_start = frames[2][0] * US
    check(w.low_over("osc_en", off_end + 2 * US, on_start), "E1: osc_en not low while pre_en is low")
    check(rises_in("E1") == 0, f"E1: {rises_in('E1')} wake_valid rises")

    # E2: bias_ok low
    (b0, b1) = gen_corr.bias_low()[1]
    check(w.low_over("osc_en", b0 * US + 1 * US, b1 * US), "E2: osc_en not low while bias_ok is low")
    check(rises_in("E2") == 0, f"E2: {rises_in('E2')} wake_valid rises")

    # E3: wake_clr held through the match
    e3 = win["E3"]
    release = gen_corr.wake_clr_high()[1][1] * US
    check(rises_in("E3") == 0, f"E3: {rises_in('E3')} wake_valid rises with wake_clr held")
    check(w.low("wake_valid", release + 1 * US), "E3: wake_valid not low after wake_clr's release")
    check(release + 1 * US < e3[1], "E3: wake_clr's release lies outside the case")

    # E4: a wake edge at the timeout
    e4 = win["E4"]
    if not e4[0] < t_e4 < e4[1]:
        raise MeasureError(f"E4's edge at {t_e4 / US:.3f} us lies outside its case")
    t3 = t_e4 + 3 * US
    edges = w.rises("clk_osc", t3, t3 + 5 * US)
    if w.high("osc_en", t3):
        notes.append(f"E4: the latch ended running (osc_en high, {len(edges)} clk_osc edges in 5 us)")
        check(len(edges) > 0, "E4: osc_en high but clk_osc still")
    elif w.low("osc_en", t3):
        notes.append("E4: the latch ended stopped (osc_en low)")
        check(w.low_over("clk_osc", t3, t3 + 5 * US) and not edges, "E4: osc_en low but clk_osc moving")
    else:
        check(False, "E4: osc_en between the rails after the edge at the timeout")
    check(rises_in("E4") == 0, f"E4: {rises_in('E4')} wake_valid rises")

    # E5: rst_n low mid-signature
    r0, r1 = gen_corr.rst_low()[1]
    for name in ("osc_en", "trim0", "trim1", "trim2", "trim3"):
        check(w.low_over(name, r0 * US + 0.5 * US, r1 * US), f"E5: {name} not low while rst_n is low")
    check(rises_in("E5") == 0, f"E5: {rises_in('E5')} wake_valid rises")

    # S4: the clean signature after the events
    s4 = rises_in("S4")
    check(s4 == 1, f"S4: {s4} wake_valid rises on the clean signature after the events (1 expected)")

    unknown = sum(any(stuck_between_rails(times, cols[n], w.vdd, UNKNOWN_FROM_S) for n in (name, "lg_" + name))
                  for name in OUTPUTS)
    found = {"corr_sig_edges": sig, "corr_bad_edges": bad, "corr_1011_edges": b1011,
             "corr_event_failures": len(fails), "corr_unknowns": unknown}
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


def measure_file(folder, t_e4):
    times, cols = read_single_scale(os.path.join(folder, TABLE), NAMES)
    return measure(times, cols, t_e4)


def main(argv):
    if len(argv) != 2:
        print("post_corr: usage: post_corr.py FOLDER T_E4_S", file=sys.stderr)
        return 1
    try:
        found, lines = measure_file(argv[0], float(argv[1]))
    except (MeasureError, ValueError) as e:
        print(f"post_corr: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in found.items():
        figure(name, value, "{:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
