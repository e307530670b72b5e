"""Figures of bench burst, from burst.txt in the run folder (written by benches/burst.sp).

bit_errors     bits of the burst whose wake level, sampled 8 us into the bit, differs from the bit sent; a
               level between 10% and 90% of the supply at the instant counts as an error (no clean decision)
count          the wake-edge count that the read frame returns on tso
count_error    |count - rising edges of the pattern| (1011 after silence: 2)
det_swing_mv   the detector's differential output during the first bit, less its idle value (mV)
swing_over_x   det_swing_mv over X, the idle imbalance -(det_out - rep_out) of the same run: the burst's margin
               (the trip adds the baseband's and comparator's offsets and half the hysteresis to X, about 0.3
               to 0.5 mV at typical, so this reads a few percent above the swing over the trip); an idle
               difference that is not negative (no designed imbalance) is refused
wake_interval_err_us  the largest |wake interval - envelope interval| over the burst, us: each interval
               between consecutive wake edges (rising or falling, at vdd/2) against the interval between the
               same two edges of the envelope (at half its height), the k-th wake edge taken as the k-th
               envelope edge's. The correlator classifies these intervals (design notes, the signature's
               timing budget: +-1.5 us). Printed only when wake has as many edges as the envelope and each
               lies after its own envelope edge and before the next; otherwise a '#' line says why and no
               figure is printed (a row that reads it then fails)
wake_lag_rise_us, wake_lag_fall_us  the largest delay of a rising (falling) wake edge after its envelope edge
valid_edges    rising edges of wake_valid (the correlator's line, at vdd/2) over the run: the 1011 burst is not
               the signature, so 0
osc_started    1 if osc_en rose through vdd/2 after the burst's start (the correlator's mode was on and wake's
               edge started the oscillator), else 0
The sent pattern and its timing are the deck's (.param tb, b0..b3); the envelope in the table must show the
same bits, or the measurement refuses. Exits non-zero, printing nothing, on a missing or garbled table.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, mean_between, read_table  # noqa: E402
from frames import count_from_frame, crossings, decode_read_frame, value_at  # noqa: E402

TABLE = "burst.txt"
NAMES = ["vdd", "wake", "tclk", "tcs_n", "tsi", "tso", "env", "dd", "wake_valid", "osc_en"]
TB = 25e-6          # burst start (deck: .param tb)
TBIT = 10e-6        # 100 kb/s
BITS = [1, 0, 1, 1]  # deck: .param b0..b3
SAMPLE_AT = 8e-6    # into each bit: after the baseband's delay, before the next bit
RAIL_SHARE = 0.1


def supply_level(times, vdd):
    v = value_at(times, vdd, times[-1])
    if v < 1.0:
        raise MeasureError(f"vdd is {v:.3g} V at the end of the run")
    return v


def rising_edges(bits):
    prev, n = 0, 0
    for b in bits:
        n += 1 if (b and not prev) else 0
        prev = b
    return n


def bit_decisions(times, wake, vdd, tb=TB, tbit=TBIT, nbits=len(BITS), at=SAMPLE_AT):
    """Received bits: 1, 0, or None for a level between the rails at the sampling instant."""
    got = []
    for k in range(nbits):
        v = value_at(times, wake, tb + k * tbit + at)
        if v >= (1 - RAIL_SHARE) * vdd:
            got.append(1)
        elif v <= RAIL_SHARE * vdd:
            got.append(0)
        else:
            got.append(None)
    return got


def check_envelope(times, env, bits=BITS, tb=TB, tbit=TBIT):
    for k, b in enumerate(bits):
        e = value_at(times, env, tb + (k + 0.5) * tbit)
        if abs(e - b) > 0.01:
            raise MeasureError(f"the envelope is {e:.3g} in bit {k}, where the deck should send {b}")


def measure(times, c, tb=TB):
    """The figures of a burst that starts at tb (s); burst_bbsel's deck starts it later than burst's."""
    vdd = supply_level(times, c["vdd"])
    check_envelope(times, c["env"], tb=tb)
    got = bit_decisions(times, c["wake"], vdd, tb=tb)
    errors = sum(1 for g, b in zip(got, BITS) if g != b)
    word = decode_read_frame(times, c["tclk"], c["tcs_n"], c["tso"], vdd / 2, tsi=c["tsi"], start=tb)
    count = count_from_frame(word)
    idle = mean_between(times, c["dd"], tb - 4e-6, tb - 0.5e-6)
    first = mean_between(times, c["dd"], tb + 5e-6, tb + 9e-6)
    if idle >= 0:
        raise MeasureError(f"the idle detector difference is {idle * 1e3:.3g} mV: no designed imbalance")
    valid_edges = len(crossings(times, c["wake_valid"], vdd / 2, True))
    osc_started = int(any(t >= tb for t in crossings(times, c["osc_en"], vdd / 2, True)))
    return {"bit_errors": errors, "count": count, "count_error": abs(count - rising_edges(BITS)),
            "valid_edges": valid_edges, "osc_started": osc_started,
            "det_swing_mv": (first - idle) * 1e3, "swing_over_x": (first - idle) / -idle, "bits": got,
            "word": word}


def edge_list(times, values, level):
    """[(time, +1 rising / -1 falling)] of values crossing level, in time order."""
    up = [(t, 1) for t in crossings(times, values, level, True)]
    down = [(t, -1) for t in crossings(times, values, level, False)]
    return sorted(up + down)


def wake_timing(times, wake, env, vdd):
    """(interval error, rising lag, falling lag) in s, or (None, reason) when wake's edges do not pair one to
    one with the envelope's."""
    w = edge_list(times, wake, vdd / 2)
    e = edge_list(times, env, 0.5)
    if not e:
        return None, "the envelope has no edge"
    if len(w) != len(e):
        return None, f"wake has {len(w)} edges where the envelope has {len(e)}"
    for k, ((tw, sw), (te, se)) in enumerate(zip(w, e)):
        nxt = e[k + 1][0] if k + 1 < len(e) else times[-1]
        if sw != se or not te <= tw < nxt:
            return None, f"wake's edge {k} at {tw * 1e6:.2f} us does not follow the envelope's at {te * 1e6:.2f} us"
    err = max((abs((w[k + 1][0] - w[k][0]) - (e[k + 1][0] - e[k][0])) for k in range(len(e) - 1)), default=0.0)
    lag_r = max((tw - te for (tw, sw), (te, _) in zip(w, e) if sw > 0), default=0.0)
    lag_f = max((tw - te for (tw, sw), (te, _) in zip(w, e) if sw < 0), default=0.0)
    return err, lag_r, lag_f


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    m = measure(times, c)
    print("# received bits: " + "".join("?" if b is None else str(b) for b in m["bits"])
          + f" (sent {''.join(map(str, BITS))}); read frame {m['word']:#06x}")
    figure("bit_errors", m["bit_errors"], "{:d}")
    figure("count", m["count"], "{:d}")
    figure("count_error", m["count_error"], "{:d}")
    figure("det_swing_mv", m["det_swing_mv"], "{:.3f}")
    figure("swing_over_x", m["swing_over_x"], "{:.4f}")
    figure("valid_edges", m["valid_edges"], "{:d}")
    figure("osc_started", m["osc_started"], "{:d}")
    timing = wake_timing(times, c["wake"], c["env"], supply_level(times, c["vdd"]))
    if timing[0] is None:
        print(f"# wake_interval_err_us not measured: {timing[1]}")
    else:
        figure("wake_interval_err_us", timing[0] * 1e6, "{:.3f}")
        figure("wake_lag_rise_us", timing[1] * 1e6, "{:.3f}")
        figure("wake_lag_fall_us", timing[2] * 1e6, "{:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_burst: {e}", file=sys.stderr)
        sys.exit(1)
