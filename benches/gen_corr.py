"""The timelines of benches corr and corr_events (benches/corr.sp): the tester's frames, wake, bias_ok and
wake_clr, as ngspice sources, written to benches/tester_corr.inc and benches/tester_corr_events.inc;
benches/post_corr.py reads the same timelines from here.

Chips of 10 us (one chip = one OOK symbol at 100 kb/s); a signature is the lead-in 1010 and W, 30 chips, then
the carrier off. wake's edges carry the stated edge error, SKEW_US (1.5 us, the deck's .param skew_us): in a
case of sign +1 every rising edge is at its chip boundary and every falling edge 1.5 us later, so each high run
is 1.5 us long and each low run 1.5 us short; in a case of sign -1 the falling edges come 1.5 us early, so the
high runs are short and the low runs long. The classifier ignores the level, so each sign tests one side of
every class. The trim code enters through the write frames: each frame is tagged with the code it writes
(slow or fast: the deck's .params code_slow and code_fast, from the search), whose four bits switch the trim
slots of that frame into tsi.

Timeline "corr" (bench corr, every corner): one transient, both trim extremes in turn.
  S1  slowest code, sign +1: the signature. wake_valid rises once and holds once the oscillator has stopped;
      the host's wake_clr then clears it
  S2  slowest code, sign +1: the signature with W's chip INVERT_CHIP inverted: no rise
      (a write frame while the oscillator is stopped: the fastest code)
  S3  fastest code, sign -1: the signature: one rise, held after the stop, cleared by wake_clr
  B   fastest code, sign -1: a 1011 burst: no rise
  On the slowest clock the short low runs of S1 and S2 test each class's lower bound (one chip: a 0 of 8.5 us,
  6.1 clocks at 720 kHz against 4; two chips: 00, 13.3 against 12; three chips: 000, 20.5 against 20), and on
  the fastest clock the long low runs of S3 test each upper bound (0: 11.5 us, 10.1 clocks at 880 kHz against
  11; 00: 21.5 us, 18.92 against 19, the tightest; 000: 31.5 us, 27.7 against 28). The inverted chip and the
  1011 burst test that other chip streams, classed at the same extremes, do not match.

Timeline "corr_events" (bench corr_events, typical only): the fastest code, sign -1 throughout.
  E1  the signature's first CUT_CHIPS chips with pre_en written low at chip EVENT_CHIP (a write frame) and high
      again after them: no rise; osc_en low from 2 us after the frame's end until pre_en is written high
  E2  the first CUT_CHIPS chips with bias_ok low for 20 us from chip EVENT_CHIP: no rise; osc_en low while
      bias_ok is low (the start latch holds, so the oscillator runs again until the timeout)
  E3  a signature with wake_clr held high from chip 20 until 10 us after its end (the oscillator still runs
      then): no rise, none at the release
  E4  one high chip, then no edge until the correlator's timeout, and a rising wake edge at the predicted
      timeout (the deck's .param te4, from the code's measured frequency: the chip's falling edge plus 30.5
      clk_osc periods, the synchroniser's mean delay and 28 counted clocks): the latch ends running or stopped,
      cleanly, and the oscillator has stopped by the case's end; no rise
  E5  the first CUT_CHIPS chips with rst_n low for 2 us from chip EVENT_CHIP: osc_en and trim low during it,
      osc_en low after it until pre_en and trim are written again after the chips; no rise
  S4  a clean signature: wake_valid rises once (the state is clean after every event)

Every case ends with STOPPED_US (4 us) in which the oscillator must already be stopped (post_corr checks it), so
the next case starts from a stopped oscillator and a correlator in reset. The oscillator stops at the timeout,
at most TIMEOUT_CLOCKS (32) clk_osc periods after the last wake edge (3 to the edge's detection, 28 counted,
half a period to the latch's clear, half a period more to the stop in the low phase): 44.4 us at 720 kHz, the
lowest frequency a slowest code may have, and 40.0 us at 800 kHz, below any fastest code within +-10% of
800 kHz (the trim's steps are 6.3% at most, so a fastest code runs at 828 kHz or more: design notes,
oscillator). A case holds that, 1 us of margin and the 4 us, and no more, since each microsecond costs about
0.2 s of processor time (lofter_osc on transistors beside d_cosim). In the last 4 us the host's wake_clr pulses
(from 3 to 1.5 us before the end) and, before S3, the tester writes the fastest code (a frame from 3 us before
the end).

    python3 benches/gen_corr.py            (writes both includes)
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_tester import (EDGE_PS, FALL_AT_PS, FRAME_BITS, PERIOD_PS, RISE_AT_PS, SERIES_OHM,  # noqa: E402
                        Line, fmt_time, to_ps)

CHIP_US = 10.0
LEAD = [1, 0, 1, 0]
W = [int(c) for c in "11100011010010110110011011"]
SKEW_US = 1.5             # the wake line's edge error (guarded on the burst bench: wake_interval_error)
INVERT_CHIP = 10          # W's chip inverted in case S2 (0 = first)
EVENT_CHIP = 12           # signature chip at which E1, E2 and E5 start their event (8 chips into W)
CUT_CHIPS = 16            # E1, E2 and E5 send the signature's first 16 chips only
RESET_UNTIL = 5.0         # rst_n rises (us)
BIAS_OK_AT = 2.0          # bias_ok rises (us)
FIRST_FRAME_AT = 6.0      # pre_en and the first code written (us)
FIRST_CASE_AT = 10.0
WRITE_PRE = 0x4100        # pre_en 1 (trim in its slots)
WRITE_OFF = 0x4000        # pre_en 0 (trim kept)
TIMEOUT_CLOCKS = 32       # last wake edge to the oscillator stopped, at most (clk_osc periods)
F_SLOWEST_HZ = 720e3      # a slowest code's frequency at the least
F_FASTEST_HZ = 800e3      # a fastest code's frequency at the least
STOPPED_US = 4.0          # each case's last 4 us: the oscillator stopped
MARGIN_US = 1.0
CLEAR_US = (3.0, 1.5)     # the host's wake_clr pulse, from and to (us before the case's end)
FRAME_BEFORE_END_US = 3.0
BIAS_LOW_US = 20.0
RST_LOW_US = 2.0
FRAME_AFTER_CUT_US = 1.0  # E1 and E5: pre_en (and trim) written again 1 us after the cut chips
E3_CLR_FROM_CHIP = 20
E3_CLR_AFTER_US = 10.0    # E3: wake_clr released 10 us after the signature's end
E4_PULSE_US = CHIP_US     # E4's high chip, and the chip that the edge at the timeout starts
TIMEOUT_PERIODS = 30.5    # E4: from its falling edge to the timeout, 2.5 clocks to the detection, 28 counted


def signature(invert=None):
    chips = LEAD + W
    if invert is not None:
        chips = list(chips)
        chips[len(LEAD) + invert] ^= 1
    return chips


def chip_runs(start_us, chips):
    """[(rise_us, fall_us)] of the high runs of chips sent from start_us (no edge error)."""
    runs = []
    k = 0
    while k < len(chips):
        if chips[k]:
            j = k
            while j < len(chips) and chips[j]:
                j += 1
            runs.append((start_us + k * CHIP_US, start_us + j * CHIP_US))
            k = j
        else:
            k += 1
    return runs


def stop_us(f_hz):
    """The oscillator stopped after the last wake edge, at most (us)."""
    return TIMEOUT_CLOCKS / f_hz * 1e6


def length_after(last_edge_us, f_hz):
    """A case's length from its last wake edge (us into the case, edge error included): the timeout at f_hz,
    the margin and the stopped span, in whole microseconds."""
    return float(math.ceil(last_edge_us + stop_us(f_hz) + MARGIN_US + STOPPED_US))


class Case:
    """One case: its name, start and length (us), the chips it sends, the code it runs at, its edge error's
    sign, and the checks of its kind."""

    def __init__(self, name, start, length, chips, code, sign):
        self.name, self.start, self.length = name, start, length
        self.chips, self.code, self.sign = chips, code, sign

    @property
    def end(self):
        return self.start + self.length

    def runs(self):
        """High runs of wake with the edge error: [(rise_us, fall_us)] (E4's edge at the timeout aside)."""
        return [(a, b + self.sign * SKEW_US) for a, b in chip_runs(self.start, self.chips)]

    def last_edge(self):
        return self.runs()[-1][1]


class Timeline:
    """A whole run: cases, frames [(at_us, word, code)], rst_n's and bias_ok's low spans, wake_clr's high
    spans (us), the E4 edge (only in corr_events) and the run's end."""

    def __init__(self, name, cases, frames, rst_low, bias_low, clr_high, e4, tstop):
        self.name, self.cases, self.frames = name, cases, frames
        self.rst_low, self.bias_low, self.clr_high = rst_low, bias_low, clr_high
        self.e4, self.tstop = e4, tstop

    def case(self, name):
        for c in self.cases:
            if c.name == name:
                return c
        raise KeyError(name)

    def codes(self):
        return sorted({code for _, _, code in self.frames})

    def wake_runs(self):
        return [run for c in self.cases for run in c.runs()]

    def e4_last_fall(self):
        """E4's falling edge (us, edge error included): the reference for the timeout."""
        return self.case("E4").last_edge()

    def include(self):
        return f"tester_{self.name}.inc"


def clear_pulse(end):
    return (end - CLEAR_US[0], end - CLEAR_US[1])


def main_timeline():
    sig = signature()
    cases = []
    t = FIRST_CASE_AT
    for name, chips, code, sign, f_hz in [("S1", sig, "slow", +1, F_SLOWEST_HZ),
                                          ("S2", signature(INVERT_CHIP), "slow", +1, F_SLOWEST_HZ),
                                          ("S3", sig, "fast", -1, F_FASTEST_HZ),
                                          ("B", [1, 0, 1, 1], "fast", -1, F_FASTEST_HZ)]:
        probe = Case(name, 0.0, 0.0, chips, code, sign)
        case = Case(name, t, length_after(probe.last_edge(), f_hz), chips, code, sign)
        cases.append(case)
        t = case.end
    s1, s2, s3, _ = cases
    frames = [(FIRST_FRAME_AT, WRITE_PRE, "slow"), (s2.end - FRAME_BEFORE_END_US, WRITE_PRE, "fast")]
    clr = [clear_pulse(c.end) for c in (s1, s2, s3)]
    return Timeline("corr", cases, frames, [(0.0, RESET_UNTIL)], [(0.0, BIAS_OK_AT)], clr, False, t)


def events_timeline():
    sig = signature()
    cut = sig[:CUT_CHIPS]
    ev = EVENT_CHIP * CHIP_US
    after_cut = CUT_CHIPS * CHIP_US + FRAME_AFTER_CUT_US
    frame_end = FRAME_BITS * PERIOD_PS / 1e6 + 0.1
    f = F_FASTEST_HZ
    lengths = {
        # pre_en written high after the chips; nothing runs after that frame
        "E1": math.ceil(after_cut + frame_end + MARGIN_US + STOPPED_US),
        # bias_ok returns: the oscillator restarts (2 us at most) and times out after the release (2 clocks)
        "E2": math.ceil(ev + BIAS_LOW_US + 2.0 + (TIMEOUT_CLOCKS + 2) / f * 1e6 + MARGIN_US + STOPPED_US),
        "E3": None,
        # the edge at the timeout (at the latest at f) starts a chip; a running latch then times out after it
        "E4": math.ceil(E4_PULSE_US - SKEW_US + TIMEOUT_PERIODS / f * 1e6 + E4_PULSE_US + stop_us(f)
                        + MARGIN_US + STOPPED_US),
        "E5": math.ceil(after_cut + frame_end + MARGIN_US + STOPPED_US),
        "S4": None,
    }
    cases = []
    t = FIRST_CASE_AT
    for name, chips in [("E1", cut), ("E2", cut), ("E3", sig), ("E4", [1]), ("E5", cut), ("S4", sig)]:
        probe = Case(name, 0.0, 0.0, chips, "fast", -1)
        length = lengths[name] if lengths[name] is not None else length_after(probe.last_edge(), f)
        case = Case(name, t, float(length), chips, "fast", -1)
        cases.append(case)
        t = case.end
    by = {c.name: c for c in cases}
    frames = [(FIRST_FRAME_AT, WRITE_PRE, "fast"),
              (by["E1"].start + ev, WRITE_OFF, "fast"),
              (by["E1"].start + after_cut, WRITE_PRE, "fast"),
              (by["E5"].start + after_cut, WRITE_PRE, "fast")]
    rst = [(0.0, RESET_UNTIL), (by["E5"].start + ev, by["E5"].start + ev + RST_LOW_US)]
    bias = [(0.0, BIAS_OK_AT), (by["E2"].start + ev, by["E2"].start + ev + BIAS_LOW_US)]
    e3 = by["E3"]
    clr = [(e3.start + E3_CLR_FROM_CHIP * CHIP_US, e3.start + len(sig) * CHIP_US + E3_CLR_AFTER_US)]
    return Timeline("corr_events", cases, frames, rst, bias, clr, True, t)


MAIN = main_timeline()
EVENTS = events_timeline()
TIMELINES = {"corr": MAIN, "corr_events": EVENTS}


def frame_lines(tl):
    """tclk, tcs_n, tsi without the trim bits, and one slot line per code and trim bit (high while that bit of a
    frame of that code is on tsi)."""
    tclk, tcs_n, tsi = Line("tclk", 0), Line("tcs_n", 1), Line("tsi_fix", 0)
    slots = {code: [Line(f"tsi_{code}{k}", 0) for k in range(4)] for code in tl.codes()}
    for at_us, word, code in tl.frames:
        start = to_ps(at_us)
        if start % PERIOD_PS:
            raise ValueError(f"frame at {at_us} us does not start on a 0.1 us grid")
        # tclk runs from a period before the frame to a period after it
        for k in range(-1, FRAME_BITS + 1):
            base = start + k * PERIOD_PS
            tclk.set(base + RISE_AT_PS, 1)
            tclk.set(base + FALL_AT_PS, 0)
        tcs_n.set(start, 0)
        end = start + FRAME_BITS * PERIOD_PS
        for n in range(FRAME_BITS):
            bit_index = FRAME_BITS - 1 - n
            on = start if n == 0 else start + (n - 1) * PERIOD_PS + FALL_AT_PS
            off = end if n == FRAME_BITS - 1 else start + n * PERIOD_PS + FALL_AT_PS
            if 4 <= bit_index <= 7:
                slots[code][bit_index - 4].set(on, 1)
                slots[code][bit_index - 4].set(off, 0)
                tsi.set(on, 0)
            else:
                tsi.set(on, (word >> bit_index) & 1)
        tcs_n.set(end, 1)
        tsi.set(end, 0)
    return [tclk, tcs_n, tsi] + [line for code in tl.codes() for line in slots[code]]


def pwl(name, node, line, per_row=6):
    pairs = [f"{fmt_time(t) if t else '0'} {'{vdd}' if v else '0'}" for t, v in line.points]
    rows = [" ".join(pairs[i:i + per_row]) for i in range(0, len(pairs), per_row)]
    return f"{name} {node} 0 pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


def wake_pwl(tl, node, per_row=4):
    """wake's high runs: rises at the chip boundary, falls sk (the edge error, s) later or earlier."""
    edge = EDGE_PS / 1e6
    pairs = ["0 0"]
    for c in tl.cases:
        op = "+" if c.sign > 0 else "-"
        for rise, fall in chip_runs(c.start, c.chips):
            pairs += [f"{rise:.4f}u 0", f"{rise + edge:.4f}u {{vdd}}",
                      f"{{{fall:.4f}e-6{op}sk}} {{vdd}}", f"{{{fall + edge:.4f}e-6{op}sk}} 0"]
    rows = [" ".join(pairs[i:i + per_row]) for i in range(0, len(pairs), per_row)]
    return f"vwk_a {node} 0 pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


def levels(name, spans, span_level):
    """A Line at span_level over each span [(from_us, to_us)] and at the other level elsewhere."""
    starts_in_span = bool(spans) and spans[0][0] == 0
    line = Line(name, span_level if starts_in_span else 1 - span_level)
    for a, b in spans:
        if a > 0:
            line.set(to_ps(a), span_level)
        line.set(to_ps(b), 1 - span_level)
    return line


def render(tl, command):
    codes = tl.codes()
    head = [
        f"* Generated by benches/gen_corr.py ({command}); do not edit, run that command again.",
        f"* Bench {tl.name}'s timeline (cases, frames, events: benches/gen_corr.py). Tester lines: PWL sources",
        "* (0 / {vdd}, 2 ns edges) through 50 ohm to the pads, tclk at 10 MHz only around each write frame. tsi is",
        "* its fixed bits plus each trim slot of each code's frames times that code's bit (the deck's .params",
        "* ts0..ts3 of code_slow, tf0..tf3 of code_fast). wake, bias_ok and wake_clr: logic levels (PWL, 2 ns",
        "* edges) into kit buffers in the deck; wake's falling edges carry the edge error sk, later (+sk) or",
        "* earlier (-sk) by case.",
    ]
    if tl.e4:
        head.append("* wake is the OR of wk_a (the cases) and wk_b (E4's edge at the timeout, .param te4, which")
        head.append("* the bench sets from the code's measured frequency).")
    body = [f".param skew_us={SKEW_US:g}\n", ".param sk={skew_us*1e-6}\n"]
    if tl.e4:
        body.append(".param te4=@T_E4@\n")
    body.append(pwl("vtst_rst_n", "tst_rst_n", levels("rst_n", tl.rst_low, 0)))
    body.append(f"rtst_rst_n tst_rst_n rst_n {SERIES_OHM}\n")
    for line in frame_lines(tl):
        if line.name in ("tclk", "tcs_n"):
            body.append(pwl(f"vtst_{line.name}", f"tst_{line.name}", line))
            body.append(f"rtst_{line.name} tst_{line.name} {line.name} {SERIES_OHM}\n")
        else:
            body.append(pwl(f"v{line.name}", line.name, line))
    terms = ["v(tsi_fix)"]
    for code in codes:
        p = "ts" if code == "slow" else "tf"
        body.append("".join(f"vtrim_{code}{k} trim_{code}{k} 0 dc {{{p}{k}}}\n" for k in range(4)))
        terms += [f"v(trim_{code}{k})*v(tsi_{code}{k})" for k in range(4)]
    body.append("btst_tsi tst_tsi 0 v=" + terms[0] + "".join("\n+ +" + t for t in terms[1:]) + "\n")
    body.append(f"rtst_tsi tst_tsi tsi {SERIES_OHM}\n")
    body.append(pwl("vbias_src", "bias_src", levels("bias_ok", tl.bias_low, 0)))
    body.append(pwl("vclr_src", "clr_src", levels("wake_clr", tl.clr_high, 1)))
    if tl.e4:
        body.append(wake_pwl(tl, "wk_a"))
        high = E4_PULSE_US * 1e-6
        body.append(f"vwk_b wk_b 0 pwl(0 0 {{te4}} 0 {{te4+2e-9}} {{vdd}} {{te4+{high:g}}} {{vdd}} "
                    f"{{te4+{high:g}+2e-9}} 0)\n")
        body.append("bwk_src wk_src 0 v=max(v(wk_a),v(wk_b))\n")
    else:
        body.append(wake_pwl(tl, "wk_src"))
    return "\n".join(head) + "\n" + "".join(body)


def main(argv):
    here = os.path.dirname(os.path.abspath(__file__))
    for tl in TIMELINES.values():
        with open(os.path.join(here, tl.include()), "w") as f:
            f.write(render(tl, "python3 benches/gen_corr.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
