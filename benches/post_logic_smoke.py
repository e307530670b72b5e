"""Figures of bench logic_smoke, from logic_smoke.txt in the run folder ($SIGNOFF_DIR, else the current one).

count            the wake-edge count in the read frame on tso (decoded at the rising tclk, MSB first)
mux_en_ok        1 if mux_en sits on the rail that each complete write frame set (0 from reset until the
                 first write), at every sample from the end of reset, 50 ns after each write excepted; else 0
mux_sel_ok       the same for mux_sel1 and mux_sel0
unknown_outputs  how many of tso, mux_en, mux_sel0, mux_sel1 stay between the rails (10% to 90% of vdd) for
                 20 ns or more, from 100 ns before rst_n rises to the end, either at the port or at the
                 logic's side of its output buffer (xlogic.lg_<name>). The bridge drives an unknown from the
                 logic at vdd/2 there; the buffer's gain may carry that to a rail at the port, so both count.
Exits non-zero, printing nothing, if the table or a frame cannot be read.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402
from frames import crossings, decode_read_frame, count_from_frame, write_frames  # noqa: E402

TABLE = "logic_smoke.txt"
OUTPUTS = ["tso", "mux_en", "mux_sel0", "mux_sel1"]
NAMES = ["vdd", "rst_n", "tclk", "tcs_n", "tsi", *OUTPUTS, *(f"lg_{name}" for name in OUTPUTS)]
RAIL_SHARE = 0.1        # within 10% of vdd from a rail is on that rail
SETTLE_S = 50e-9        # an output may move for this long after the write that moves it
STUCK_S = 20e-9         # between the rails this long or longer is an unknown level
BEFORE_RELEASE_S = 100e-9


def supply(cols):
    values = sorted(cols["vdd"])
    vdd = values[len(values) // 2]
    if vdd <= 0.5:
        raise MeasureError(f"vdd is {vdd:.3g} V: no supply in the table")
    return vdd


def reset_release(times, cols, vth):
    ups = crossings(times, cols["rst_n"], vth, rising=True)
    if not ups:
        raise MeasureError("rst_n never rises: no end of reset")
    return ups[0]


def follows(times, values, vdd, changes, start, first_level=0):
    """1 if values sit on the rail of the level set by the latest change (first_level before any) at every
    sample from start, a settling time after each change excepted; else 0."""
    checked = 0
    for t, v in zip(times, values):
        if t < start:
            continue
        level = first_level
        settling = False
        for when, new in changes:
            if t >= when:
                level = new
            if when <= t < when + SETTLE_S:
                settling = True
        if settling:
            continue
        checked += 1
        target = level * vdd
        if abs(v - target) > RAIL_SHARE * vdd:
            return 0
    if checked == 0:
        raise MeasureError("no sample to check after reset")
    return 1


def stuck_between_rails(times, values, vdd, start):
    """True if values stay between the rails for STUCK_S or more (first to last such sample) after start."""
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


def measure(path):
    times, cols = read_table(path, NAMES)
    vdd = supply(cols)
    vth = vdd / 2
    release = reset_release(times, cols, vth)
    word = decode_read_frame(times, cols["tclk"], cols["tcs_n"], cols["tso"], vth, tsi=cols["tsi"])
    count = count_from_frame(word)
    writes = write_frames(times, cols["tclk"], cols["tcs_n"], cols["tsi"], vth)
    if not writes:
        raise MeasureError("no complete write frame: mux_en has nothing to follow")
    mux_en_ok = follows(times, cols["mux_en"], vdd, [(end, w >> 2 & 1) for end, w in writes], release)
    mux_sel_ok = min(follows(times, cols["mux_sel1"], vdd, [(end, w >> 1 & 1) for end, w in writes], release),
                     follows(times, cols["mux_sel0"], vdd, [(end, w & 1) for end, w in writes], release))
    since = release - BEFORE_RELEASE_S
    unknown = sum(any(stuck_between_rails(times, cols[node], vdd, since) for node in (name, "lg_" + name))
                  for name in OUTPUTS)
    return {"count": count, "mux_en_ok": mux_en_ok, "mux_sel_ok": mux_sel_ok, "unknown_outputs": unknown}


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        found = measure(os.path.join(folder, TABLE))
    except MeasureError as e:
        print(f"post_logic_smoke: {e}", file=sys.stderr)
        return 1
    for name in ("count", "mux_en_ok", "mux_sel_ok", "unknown_outputs"):
        figure(name, found[name], "{:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
