"""The timeline of bench corr (benches/corr.sp): the tester's frames, wake, bias_ok and wake_clr, as ngspice
sources, written to benches/tester_corr.inc; benches/post_corr.py reads the same timeline from here.

One run of the deck simulates this timeline twice, once at each trim extreme of the corner (the slowest and
the fastest code whose frequency lies within 800 kHz +-10%); the trim code enters as four DC levels (trim_b0 to
trim_b3, 0 or 1, from the deck's parameters) that switch the trim bits' slots of every write frame into tsi.

Cases, in order (times in us from the run's start; chips of 10 us; a signature is the lead-in 1010 and W, 30
chips, then the carrier off):
  S1       a clean signature: wake_valid rises once and holds once the oscillator has stopped; the host's
           wake_clr then clears it
  S2       the signature with W's chip INVERT_CHIP inverted: no rise
  B        a 1011 burst: no rise
  E1       the signature's first CUT_CHIPS chips with pre_en written low at chip EVENT_CHIP (a write frame), and
           high again after them: no rise; osc_en low within 2 us of the frame's end and while pre_en is low
  E2       the first CUT_CHIPS chips with bias_ok low for 20 us from chip EVENT_CHIP: no rise; osc_en low while
           bias_ok is low (the start latch holds, so the oscillator runs again until the timeout)
  E3       a signature with wake_clr held high from chip 20 until 60 us after its end: no rise, none at release
  E4       one high chip, then no edge until the correlator's timeout, and a rising wake edge at the predicted
           timeout (the deck sets it from the code's measured frequency: the last falling edge plus 30.5 clk_osc
           periods, the synchroniser's mean delay and 28 counted clocks): the latch ends running or stopped,
           cleanly, and the oscillator has stopped by the case's end; no rise
  E5       the first CUT_CHIPS chips with rst_n low for 2 us from chip EVENT_CHIP: osc_en and trim low during
           it, no rise; pre_en and trim written again after the chips
  S4       a clean signature: wake_valid rises once (the state is clean after every event)
The cases are cut to what each shows, since every microsecond with the oscillator running costs about 0.17 s of
processor time (transistors and d_cosim): the truncated signatures of E1, E2 and E5 stop soon after the event.
wake's edges carry the stated edge error: with skew s (us, the deck's parameter), every rising edge is at its
chip boundary and every falling edge s later, so each high run is s longer and each low run s shorter.

    python3 benches/gen_corr.py            (writes benches/tester_corr.inc)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_tester import (EDGE_PS, FALL_AT_PS, FRAME_BITS, PERIOD_PS, RISE_AT_PS, SERIES_OHM,  # noqa: E402
                        Line, fmt_time, to_ps)

CHIP_US = 10.0
LEAD = [1, 0, 1, 0]
W = [int(c) for c in "11100011010010110110011011"]
INVERT_CHIP = 10          # W's chip inverted in case S2 (0 = first)
EVENT_CHIP = 16           # signature chip at which the events E1, E2 and E5 start
RESET_UNTIL = 5.0         # rst_n rises (us)
BIAS_OK_AT = 2.0          # bias_ok rises (us)
WRITE_PRE = 0x4100        # pre_en 1 (trim in its slots)
WRITE_OFF = 0x4000        # pre_en 0 (trim kept)
SIG_CHIPS = len(LEAD) + len(W)
CUT_CHIPS = 20            # E1, E2 and E5 send the signature's first 20 chips only (the event is at chip 16)

# (name, start us, length us); each case ends 55 us or more after its last wake edge, past the timeout (33 to
# 40 us after the last edge's detection), so the oscillator has stopped when the next begins.
CASES = [
    ("S1", 20.0, 360.0),
    ("S2", 380.0, 360.0),
    ("B", 740.0, 100.0),
    ("E1", 840.0, 230.0),
    ("E2", 1070.0, 260.0),
    ("E3", 1330.0, 370.0),
    ("E4", 1700.0, 110.0),
    ("E5", 1810.0, 230.0),
    ("S4", 2040.0, 360.0),
]
TSTOP_US = 2400.0
HOST_CLEAR = (376.0, 378.0)                  # wake_clr pulse after S1 (us)
BIAS_LOW_US = 20.0
WAKE_CLR_HELD = (20 * CHIP_US, 360.0)        # E3: from chip 20 to 60 us after the signature's end (us into E3)
RST_LOW_US = 2.0
E4_PULSE_US = CHIP_US                        # E4's first high chip
E4_EDGE_HIGH_US = CHIP_US                    # the edge at the timeout starts a chip as long


def case(name):
    for n, start, length in CASES:
        if n == name:
            return start, length
    raise KeyError(name)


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


def wake_runs():
    """Every high run of wake (the E4 edge at the timeout aside), no edge error: [(rise_us, fall_us)]."""
    runs = []
    for name, start, _ in CASES:
        if name == "S2":
            runs += chip_runs(start, signature(INVERT_CHIP))
        elif name == "B":
            runs += chip_runs(start, [1, 0, 1, 1])
        elif name == "E4":
            runs.append((start, start + E4_PULSE_US))
        elif name in ("E1", "E2", "E5"):
            runs += chip_runs(start, signature()[:CUT_CHIPS])
        else:
            runs += chip_runs(start, signature())
    return runs


def e4_last_fall():
    """E4's falling edge (us, no edge error): the reference for the timeout."""
    return case("E4")[0] + E4_PULSE_US


def frames():
    """[(start_us, word)] of the write frames."""
    e1, e5 = case("E1")[0], case("E5")[0]
    return [
        (RESET_UNTIL + 1.0, WRITE_PRE),
        (e1 + EVENT_CHIP * CHIP_US, WRITE_OFF),
        (e1 + CUT_CHIPS * CHIP_US + 10.0, WRITE_PRE),
        (e5 + CUT_CHIPS * CHIP_US + 10.0, WRITE_PRE),
    ]


def rst_low():
    """[(from_us, to_us)] of rst_n low."""
    e5 = case("E5")[0] + EVENT_CHIP * CHIP_US
    return [(0.0, RESET_UNTIL), (e5, e5 + RST_LOW_US)]


def bias_low():
    e2 = case("E2")[0] + EVENT_CHIP * CHIP_US
    return [(0.0, BIAS_OK_AT), (e2, e2 + BIAS_LOW_US)]


def wake_clr_high():
    e3 = case("E3")[0]
    return [HOST_CLEAR, (e3 + WAKE_CLR_HELD[0], e3 + WAKE_CLR_HELD[1])]


def frame_lines():
    """tclk, tcs_n, tsi without the trim bits, and one slot line per trim bit (high while that bit is on tsi)."""
    tclk, tcs_n, tsi = Line("tclk", 0), Line("tcs_n", 1), Line("tsi_fix", 0)
    slots = [Line(f"tsi_s{k}", 0) for k in range(4)]
    for at_us, word in frames():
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
                slots[bit_index - 4].set(on, 1)
                slots[bit_index - 4].set(off, 0)
                tsi.set(on, 0)
            else:
                tsi.set(on, (word >> bit_index) & 1)
        tcs_n.set(end, 1)
        tsi.set(end, 0)
    return [tclk, tcs_n, tsi] + slots


def pwl(name, node, line, per_row=6):
    pairs = [f"{fmt_time(t) if t else '0'} {'{vdd}' if v else '0'}" for t, v in line.points]
    rows = [" ".join(pairs[i:i + per_row]) for i in range(0, len(pairs), per_row)]
    return f"{name} {node} 0 pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


def wake_pwl(per_row=4):
    """wake's high runs with the edge error: rises at the chip boundary, falls sk (the deck's .param, s) later."""
    edge = EDGE_PS / 1e6
    pairs = ["0 0"]
    for rise, fall in wake_runs():
        pairs += [f"{rise:.4f}u 0", f"{rise + edge:.4f}u {{vdd}}",
                  f"{{{fall:.4f}e-6+sk}} {{vdd}}", f"{{{fall + edge:.4f}e-6+sk}} 0"]
    rows = [" ".join(pairs[i:i + per_row]) for i in range(0, len(pairs), per_row)]
    return "vwk_a wk_a 0 pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


def render(command):
    head = [
        f"* Generated by benches/gen_corr.py ({command}); do not edit, run that command again.",
        "* Bench corr's timeline (cases, frames, events: benches/gen_corr.py). Tester lines: PWL sources (0 / {vdd},",
        "* 2 ns edges) through 50 ohm to the pads, tclk at 10 MHz only around each write frame. tsi is its fixed",
        "* bits plus each trim bit's slots times that bit's level (trim_b0..trim_b3: the deck's .params tb0..tb3).",
        "* wake, bias_ok and wake_clr: logic levels (PWL, 2 ns edges) into kit buffers in the deck; wake is the OR",
        "* of wk_a (the cases, with the edge error sk) and wk_b (E4's edge at the timeout, the deck's .param te4).",
    ]
    body = []
    rst = Line("rst_n", 0)
    for a, b in rst_low():
        if a > 0:
            rst.set(to_ps(a), 0)
        rst.set(to_ps(b), 1)
    body.append(pwl("vtst_rst_n", "tst_rst_n", rst))
    body.append(f"rtst_rst_n tst_rst_n rst_n {SERIES_OHM}\n")
    lines = frame_lines()
    for line in lines:
        if line.name in ("tclk", "tcs_n"):
            body.append(pwl(f"vtst_{line.name}", f"tst_{line.name}", line))
            body.append(f"rtst_{line.name} tst_{line.name} {line.name} {SERIES_OHM}\n")
        else:
            body.append(pwl(f"v{line.name}", line.name, line))
    body.append("vtrim_b0 trim_b0 0 dc {tb0}\nvtrim_b1 trim_b1 0 dc {tb1}\nvtrim_b2 trim_b2 0 dc {tb2}\n"
                "vtrim_b3 trim_b3 0 dc {tb3}\n")
    body.append("btst_tsi tst_tsi 0 v=v(tsi_fix)+v(trim_b0)*v(tsi_s0)+v(trim_b1)*v(tsi_s1)"
                "+v(trim_b2)*v(tsi_s2)+v(trim_b3)*v(tsi_s3)\n")
    body.append(f"rtst_tsi tst_tsi tsi {SERIES_OHM}\n")
    bias = Line("bias_ok", 0)
    for a, b in bias_low():
        if a > 0:
            bias.set(to_ps(a), 0)
        bias.set(to_ps(b), 1)
    body.append(pwl("vbias_src", "bias_src", bias))
    clr = Line("wake_clr", 0)
    for a, b in wake_clr_high():
        clr.set(to_ps(a), 1)
        clr.set(to_ps(b), 0)
    body.append(pwl("vclr_src", "clr_src", clr))
    body.append(wake_pwl())
    high = E4_EDGE_HIGH_US * 1e-6
    body.append(f"vwk_b wk_b 0 pwl(0 0 {{te4}} 0 {{te4+2e-9}} {{vdd}} {{te4+{high:g}}} {{vdd}} {{te4+{high:g}+2e-9}} 0)\n")
    body.append("bwk_src wk_src 0 v=max(v(wk_a),v(wk_b))\n")
    return "\n".join(head) + "\n" + "".join(body)


def main(argv):
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tester_corr.inc")
    with open(out, "w") as f:
        f.write(render("python3 benches/gen_corr.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
