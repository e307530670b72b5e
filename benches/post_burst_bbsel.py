"""Figures of bench burst_bbsel, from burst_bbsel.txt in the run folder (written by benches/burst_bbsel.sp).

The burst of bench burst, counted with the test mux reading bb out onto atest (mux_en = 1, mux_sel = 2).
bit_errors, count, count_error, det_swing_mv, swing_over_x, valid_edges and osc_started are bench burst's
(benches/post_burst.py), taken about this deck's burst start (TB). Further:
mux_en, mux_sel   the mux's control pins (after the logic's kit buffers) over the whole burst, tb to the end
                  of its last bit: each sample must be a clear level (at most 30% or at least 70% of the
                  supply), mux_en 1 and mux_sel 2 (bb out) at every sample, or the measurement refuses; the
                  case shows nothing unless the mux read bb out throughout
atest_over_bb_v   atest less bb out, mean over the idle span before the burst (tb - 4 us to tb - 0.5 us): the
                  read follower's Vsg (about 0.5 V at typical). It must lie within 0.3 to 0.9 V, or the
                  measurement refuses: an unpowered follower or an open output switch leaves atest where the
                  tester's 10 Mohm drained it (below bb out), and another channel puts it elsewhere
atest_follow      atest's move over bb out's move, from that idle span to the last 3 us of the first bit
                  (printed only: the pad follows bb out, slew-limited by the follower's 1 uA into its 10 pF)
wake_delay_us     the first rising crossing of wake at half the supply in the first bit, less tb (printed only;
                  the timing that the pad would spoil if it hung on bb out); not printed, with a note, when wake
                  does not rise in the first bit
Exits non-zero, printing no figure, on a missing or garbled table or a refused measurement.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, mean_between, read_table  # noqa: E402
from frames import crossings  # noqa: E402
import post_burst  # noqa: E402

TABLE = "burst_bbsel.txt"
NAMES = post_burst.NAMES + ["mux_en", "mux_sel0", "mux_sel1", "atest", "bb_out"]
TB = 100e-6           # burst start (deck: .param tb)
BB_OUT_CODE = 2       # mux_sel of bb out
LOW_SHARE = 0.3       # of the supply: at most this is a clear 0 on a control pin
HIGH_SHARE = 0.7      # of the supply: at least this is a clear 1
OFFSET_BAND = (0.3, 0.9)   # V: the read follower's Vsg over the corners (0.51 V tt, 0.68 V ss_cold)
IDLE = (-4e-6, -0.5e-6)    # about tb: the span before the burst
FOLLOW = (6e-6, 9e-6)      # about tb: the last 3 us of the first bit (before its sampling instant's end)
MIN_BB_MOVE = 0.01         # V: bb out's least move for atest_follow to mean anything


def pin_level(v, vdd, name, t):
    if v <= LOW_SHARE * vdd:
        return 0
    if v >= HIGH_SHARE * vdd:
        return 1
    raise MeasureError(f"{name} is {v:.3g} V at {t:g} s: neither level (supply {vdd:.3g} V)")


def check_mux(times, c, vdd, tb=TB):
    """(mux_en, mux_sel) read at every sample of the burst; refuses unless they are 1 and bb out's code."""
    end = tb + len(post_burst.BITS) * post_burst.TBIT
    seen = 0
    for t, en, s0, s1 in zip(times, c["mux_en"], c["mux_sel0"], c["mux_sel1"]):
        if not tb <= t <= end:
            continue
        seen += 1
        e = pin_level(en, vdd, "mux_en", t)
        code = 2 * pin_level(s1, vdd, "mux_sel1", t) + pin_level(s0, vdd, "mux_sel0", t)
        if e != 1 or code != BB_OUT_CODE:
            raise MeasureError(f"at {t:g} s, in the burst, the mux reads mux_en {e}, mux_sel {code}: "
                               f"not bb out (mux_en 1, mux_sel {BB_OUT_CODE})")
    if seen < 3:
        raise MeasureError("fewer than three samples in the burst")
    return 1, BB_OUT_CODE


def read_offset(times, c, tb=TB):
    atest = mean_between(times, c["atest"], tb + IDLE[0], tb + IDLE[1])
    bb = mean_between(times, c["bb_out"], tb + IDLE[0], tb + IDLE[1])
    off = atest - bb
    if not OFFSET_BAND[0] <= off <= OFFSET_BAND[1]:
        raise MeasureError(f"atest is {atest:.3g} V and bb out {bb:.3g} V before the burst ({off:+.3g} V, not a "
                           f"follower's {OFFSET_BAND[0]} to {OFFSET_BAND[1]} V): atest is not reading bb out")
    return off


def follow_ratio(times, c, tb=TB):
    """atest's move over bb out's, idle to the end of the first bit; None when bb out hardly moves."""
    def move(name):
        idle = mean_between(times, c[name], tb + IDLE[0], tb + IDLE[1])
        return mean_between(times, c[name], tb + FOLLOW[0], tb + FOLLOW[1]) - idle
    bb = move("bb_out")
    if abs(bb) < MIN_BB_MOVE:
        return None
    return move("atest") / bb


def wake_delay(times, wake, vdd, tb=TB):
    """The first rising crossing of wake at vdd/2 within the first bit, less tb (s); None if there is none."""
    for t in crossings(times, wake, vdd / 2, rising=True):
        if tb <= t <= tb + post_burst.TBIT:
            return t - tb
    return None


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    m = post_burst.measure(times, c, tb=TB)
    vdd = post_burst.supply_level(times, c["vdd"])
    en, sel = check_mux(times, c, vdd)
    off = read_offset(times, c)
    follow = follow_ratio(times, c)
    delay = wake_delay(times, c["wake"], vdd)
    print("# received bits: " + "".join("?" if b is None else str(b) for b in m["bits"])
          + f" (sent {''.join(map(str, post_burst.BITS))}); read frame {m['word']:#06x}; "
          + f"mux_en {en}, mux_sel {sel} (bb out) throughout the burst")
    figure("bit_errors", m["bit_errors"], "{:d}")
    figure("count", m["count"], "{:d}")
    figure("count_error", m["count_error"], "{:d}")
    figure("det_swing_mv", m["det_swing_mv"], "{:.3f}")
    figure("swing_over_x", m["swing_over_x"], "{:.4f}")
    figure("valid_edges", m["valid_edges"], "{:d}")
    figure("osc_started", m["osc_started"], "{:d}")
    figure("mux_en", en, "{:d}")
    figure("mux_sel", sel, "{:d}")
    figure("atest_over_bb_v", off, "{:.4f}")
    if follow is None:
        print("# atest_follow: bb out moved under 10 mV in the first bit")
    else:
        figure("atest_follow", follow, "{:.3f}")
    if delay is None:
        print("# wake_delay_us: wake did not rise in the first bit")
    else:
        figure("wake_delay_us", delay * 1e6, "{:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_burst_bbsel: {e}", file=sys.stderr)
        sys.exit(1)
