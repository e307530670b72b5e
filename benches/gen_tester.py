"""Write the tester's drive of the test port as ngspice PWL sources: rst_n, tclk, tcs_n and tsi.

Each source swings between 0 and {vdd} (the corner's supply) with 2 ns linear edges and drives its pad node
through a 50 ohm series resistor, as a tester channel does. The sources' own nodes are tst_<pin>; the pad
nodes are rst_n, tclk, tcs_n and tsi.

Timing (serial port with tclk idle low, data sampled on the rising edge):
- tclk runs at 10 MHz (100 ns) from --clock-start to --clock-stop only and is low outside. In each period
  starting at clock_start + k * 100 ns, tclk rises at +25 ns and falls at +75 ns, so it is low at the
  period's start.
- a frame starts at a period's start: tcs_n falls and tsi carries bit 15; tsi moves to the next bit at each
  falling tclk; after 16 rising edges (at start + 1.6 us, 25 ns after the 16th falling edge) tcs_n
  rises and tsi returns to 0. So tcs_n and tsi move 25 ns away from every tclk edge.
- rst_n is low from 0 until --reset-until, then rises.

Timelines (times in us), each written to benches/tester_<name>.inc unless --out says otherwise:
  burst  reset until 12.0; tclk 19.0 to 76.0, at 1 MHz from 22.0 to 69.0 (the counted burst: each of its
         edges is a breakpoint of the RF transient, and the count needs only a few per wake edge);
         write 0x4198 at 20.0 (cnt_en 1, mux_en 0, mux_sel 0; pre_en 1 and trim 9: the correlator's mode on,
         the oscillator at its typical trimmed code); read 0x8000 at 70.0
  burst_bbsel  the burst counted with bb out on the test mux: reset until 12.0; tclk 19.0 to 151.0, at 1 MHz
         from 22.0 to 144.0; write 0x419e at 20.0 (cnt_en 1, mux_en 1, mux_sel 2; pre_en 1, trim 9); read
         0x8000 at 145.0.
         The mux's follower powers up 25 to 60 us after mux_en rises and then charges the pad, so its deck
         starts the burst at 100 us, not 25; the read frame comes 45 us after the burst's start, as in burst
  quiet  reset until 12.0; tclk 54.9 to 57.0; write 0x4007 at 55.0 (cnt_en 0, mux_en 1, mux_sel 3: force)
  idle   reset until 12.0; tclk stopped; no frame (the receiver idle, as in use)
  idle_pre  the receiver idle with the correlator's mode on: reset until 12.0; tclk 19.0 to 21.7; write 0x4190
         at 20.0 (pre_en 1, trim 9, cnt_en 0, mux_en 0); then tclk stopped
  signature  the correlator's signature on the whole receiver (bench signature): reset until 12.0; tclk 19.0 to
         21.7; write 0x4100 at 20.0 (pre_en 1, cnt_en 0, mux_en 0) with the trim field
         [7:4] from the deck's .param trim (each of its bits an expression of trim in the PWL, so that one
         generated file serves every trim code); then tclk stopped
  smoke  reset until 1.0; tclk 1.9 to 8.0; write 0x400e at 2.0 (cnt_en 1, mux_en 1, mux_sel 2); read 0x8000
         at 6.0
Any of these can be changed by the options; the output's first line gives the command that wrote it.

    python3 benches/gen_tester.py burst
    python3 benches/gen_tester.py smoke --write-at 2.0 --write-word 0x400c --out /tmp/t.inc
"""
import argparse
import os
import sys

PS_PER_US = 1_000_000
PERIOD_PS = 100_000          # 10 MHz, the test port's highest clock
SLOW_PERIOD_PS = 1_000_000    # 1 MHz, while a burst is counted
RISE_AT_PS = 25_000          # tclk rises a quarter period into each period ...
FALL_AT_PS = 75_000          # ... and falls three quarters in
EDGE_PS = 2_000              # 2 ns edges on every tester line
FRAME_BITS = 16
SERIES_OHM = 50              # tester channel's source impedance

TIMELINES = {
    "burst": {"reset_until": 12.0, "clock_start": 19.0, "clock_stop": 76.0, "slow": (22.0, 69.0),
              "write_at": 20.0, "write_word": 0x4198, "read_at": 70.0, "read_word": 0x8000},
    "burst_bbsel": {"reset_until": 12.0, "clock_start": 19.0, "clock_stop": 151.0, "slow": (22.0, 144.0),
                    "write_at": 20.0, "write_word": 0x419E, "read_at": 145.0, "read_word": 0x8000},
    "quiet": {"reset_until": 12.0, "clock_start": 54.9, "clock_stop": 57.0,
              "write_at": 55.0, "write_word": 0x4007, "read_at": None, "read_word": 0x8000},
    "idle": {"reset_until": 12.0, "clock_start": None, "clock_stop": None,
             "write_at": None, "write_word": 0x0000, "read_at": None, "read_word": 0x8000},
    "idle_pre": {"reset_until": 12.0, "clock_start": 19.0, "clock_stop": 21.7,
                 "write_at": 20.0, "write_word": 0x4190, "read_at": None, "read_word": 0x8000},
    "signature": {"reset_until": 12.0, "clock_start": 19.0, "clock_stop": 21.7,
                  "write_at": 20.0, "write_word": 0x4100, "read_at": None, "read_word": 0x8000,
                  "trim_param": "trim"},
    "smoke": {"reset_until": 1.0, "clock_start": 1.9, "clock_stop": 8.0,
              "write_at": 2.0, "write_word": 0x400E, "read_at": 6.0, "read_word": 0x8000},
}


# The write frame's trim field, [7:4] (Lofter test port).
TRIM_LSB = 4
TRIM_BITS = 4
TRIM_MASK = ((1 << TRIM_BITS) - 1) << TRIM_LSB


def trim_bit_expr(param, k):
    """Bit k of the deck's .param param, as an ngspice expression (0 or 1)."""
    if not param.isidentifier():
        raise TimelineError(f"{param!r} is not a parameter name")
    return f"(floor({param}/{1 << k})-2*floor({param}/{1 << (k + 1)}))"


class TimelineError(Exception):
    """The asked timeline cannot be driven as the port's framing requires."""


def to_ps(us):
    ps = round(us * PS_PER_US)
    if abs(ps - us * PS_PER_US) > 0.5:
        raise TimelineError(f"{us} us is not a whole number of picoseconds")
    return ps


def fmt_time(ps):
    """Exact decimal microseconds with the ngspice suffix u, e.g. 20025000 -> '20.025u'."""
    whole, frac = divmod(ps, PS_PER_US)
    text = f"{whole}.{frac:06d}".rstrip("0").rstrip(".")
    return text + "u"


class Line:
    """A two-level waveform, 0 or 1, built from level changes at increasing times."""

    def __init__(self, name, start_level):
        self.name = name
        self.level = start_level
        self.points = [(0, start_level)]

    def set(self, t_ps, level):
        if level == self.level:
            return
        if t_ps < self.points[-1][0]:
            raise TimelineError(f"{self.name}: a change at {fmt_time(t_ps)} overlaps the edge before it")
        if t_ps <= 0:
            raise TimelineError(f"{self.name}: a change at or before time 0")
        self.points.append((t_ps, self.level))
        self.points.append((t_ps + EDGE_PS, level))
        self.level = level


def clock_periods(cfg):
    if cfg["clock_start"] is None:
        return 0, 0
    start, stop = to_ps(cfg["clock_start"]), to_ps(cfg["clock_stop"])
    if stop - start < PERIOD_PS:
        raise TimelineError("tclk must run for at least one period")
    return start, (stop - start) // PERIOD_PS


def frames_of(cfg):
    found = [] if cfg["write_at"] is None else [(cfg["write_at"], cfg["write_word"], "write")]
    if cfg["read_at"] is not None:
        found.append((cfg["read_at"], cfg["read_word"], "read"))
    return sorted(found)


def slow_span(cfg):
    """The interval (ps) in which tclk runs at 1 MHz, or None."""
    slow = cfg.get("slow")
    if slow is None:
        return None
    a, b = to_ps(slow[0]), to_ps(slow[1])
    if b <= a or (b - a) % SLOW_PERIOD_PS:
        raise TimelineError("the 1 MHz span must be a whole number of 1 us periods")
    return a, b


def build(cfg):
    """Return the four lines (rst_n, tclk, tcs_n, tsi) of the timeline, after checking its framing."""
    clock_start, periods = clock_periods(cfg)
    slow = slow_span(cfg)
    reset_ps = to_ps(cfg["reset_until"])
    rst_n, tclk, tcs_n, tsi = Line("rst_n", 0), Line("tclk", 0), Line("tcs_n", 1), Line("tsi", 0)
    rst_n.set(reset_ps, 1)
    for k in range(periods):
        base = clock_start + k * PERIOD_PS
        if slow is not None and slow[0] <= base < slow[1]:
            if (base - slow[0]) % SLOW_PERIOD_PS == 0:
                tclk.set(base + SLOW_PERIOD_PS // 4, 1)
                tclk.set(base + 3 * SLOW_PERIOD_PS // 4, 0)
            continue
        tclk.set(base + RISE_AT_PS, 1)
        tclk.set(base + FALL_AT_PS, 0)
    last_end = None
    for at_us, word, what in frames_of(cfg):
        if not 0 <= word <= 0xFFFF:
            raise TimelineError(f"{what} word {word:#x} is not 16 bits")
        start = to_ps(at_us)
        offset = start - clock_start
        if offset < 0 or offset % PERIOD_PS:
            raise TimelineError(f"{what} frame at {at_us} us does not start a tclk period "
                                f"(clock_start + k * 0.1 us, clock_start {cfg['clock_start']} us)")
        if offset // PERIOD_PS + FRAME_BITS > periods:
            raise TimelineError(f"{what} frame at {at_us} us runs past the last tclk period")
        if slow is not None and start < slow[1] and start + FRAME_BITS * PERIOD_PS > slow[0]:
            raise TimelineError(f"{what} frame at {at_us} us overlaps the 1 MHz span")
        if start <= reset_ps:
            raise TimelineError(f"{what} frame at {at_us} us starts before rst_n rises")
        if last_end is not None and start < last_end + PERIOD_PS:
            raise TimelineError(f"{what} frame at {at_us} us starts within a period of the frame before it")
        tcs_n.set(start, 0)
        trim_param = cfg.get("trim_param") if what == "write" else None
        if trim_param is not None and word & TRIM_MASK:
            raise TimelineError(f"write word {word:#06x} sets trim bits that the deck's {trim_param} should give")
        for n in range(FRAME_BITS):
            bit = (word >> (FRAME_BITS - 1 - n)) & 1
            pos = FRAME_BITS - 1 - n
            if trim_param is not None and TRIM_LSB <= pos < TRIM_LSB + TRIM_BITS:
                bit = trim_bit_expr(trim_param, pos - TRIM_LSB)
            tsi.set(start if n == 0 else start + (n - 1) * PERIOD_PS + FALL_AT_PS, bit)
        last_end = start + FRAME_BITS * PERIOD_PS
        tcs_n.set(last_end, 1)
        tsi.set(last_end, 0)
    return [rst_n, tclk, tcs_n, tsi]


def pwl_text(line, per_row=6):
    def value(v):
        if isinstance(v, str):
            return "{vdd*" + v + "}"
        return "{vdd}" if v else "0"
    pairs = [f"{fmt_time(t) if t else '0'} {value(v)}" for t, v in line.points]
    rows = [" ".join(pairs[i:i + per_row]) for i in range(0, len(pairs), per_row)]
    return f"vtst_{line.name} tst_{line.name} 0 pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


def render(name, cfg, command):
    lines = build(cfg)
    frames = "; ".join(f"{what} {word:#06x} at {at} us" for at, word, what in frames_of(cfg)) or "none"
    clock = ("tclk stopped throughout" if cfg["clock_start"] is None
             else f"tclk 10 MHz from {cfg['clock_start']} to {cfg['clock_stop']} us, low outside")
    if cfg.get("slow"):
        clock += f" (1 MHz from {cfg['slow'][0]} to {cfg['slow'][1]} us, between the frames)"
    head = [
        f"* Generated by benches/gen_tester.py ({command}); do not edit, run that command again.",
        f"* Tester drive of the test port, timeline {name}: rst_n low until {cfg['reset_until']} us;",
        f"* {clock}; frames: {frames}.",
        "* Each line: PWL source (0 / {vdd}, 2 ns edges) at tst_<pin>, 50 ohm series resistor to the pad <pin>.",
        "* tclk rises 25 ns and falls 75 ns into each 100 ns period; tcs_n and tsi move 25 ns from tclk edges.",
    ]
    if cfg.get("trim_param"):
        head.append(f"* The write frame's trim field [7:4] is the deck's .param {cfg['trim_param']} (0 to 15): each of its bits on "
                    "tsi is an expression of it.")
    body = []
    for line in lines:
        body.append(pwl_text(line))
        body.append(f"rtst_{line.name} tst_{line.name} {line.name} {SERIES_OHM}\n")
    return "\n".join(head) + "\n" + "".join(body)


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("timeline", choices=sorted(TIMELINES))
    ap.add_argument("--reset-until", type=float, help="rst_n rises, us")
    ap.add_argument("--clock-start", type=float, help="tclk starts, us")
    ap.add_argument("--clock-stop", type=float, help="tclk stops, us")
    ap.add_argument("--write-at", type=float, help="write frame starts, us")
    ap.add_argument("--write-word", type=lambda s: int(s, 0), help="write frame, 16 bits (e.g. 0x4008)")
    ap.add_argument("--read-at", type=float, help="read frame starts, us")
    ap.add_argument("--read-word", type=lambda s: int(s, 0), help="read frame, 16 bits (default 0x8000)")
    ap.add_argument("--out", help="output file (default benches/tester_<timeline>.inc)")
    return ap.parse_args(argv)


def main(argv):
    args = parse(argv)
    cfg = dict(TIMELINES[args.timeline])
    for key in cfg:
        value = getattr(args, key, None)
        if value is not None:
            cfg[key] = value
    out = args.out or os.path.join(os.path.dirname(os.path.abspath(__file__)), f"tester_{args.timeline}.inc")
    command = "python3 benches/gen_tester.py " + " ".join(argv)
    try:
        text = render(args.timeline, cfg, command.strip())
    except TimelineError as e:
        print(f"gen_tester: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
