"""Figures of bench idd, from idd.txt (i(vrx), v(vdd), v(bias_ok)) written by benches/idd.sp.

idd_ua        mean receiver supply current from 60 to 80 us, in uA (i(vrx) is positive into the receiver)
idd_ripple_ua its peak-to-peak over the same window (a check that the receiver is idle and settled)
Refuses (exits non-zero) if bias_ok is not high in the window: the receiver is then not in its idle state.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

WINDOW = (60e-6, 80e-6)


def measure(times, c):
    pts = [(i, v, b) for t, i, v, b in zip(times, c["i"], c["vdd"], c["bias_ok"]) if WINDOW[0] <= t <= WINDOW[1]]
    if len(pts) < 10:
        raise MeasureError("fewer than ten samples in the 60 to 80 us window")
    vdd = sum(p[1] for p in pts) / len(pts)
    if vdd < 1.0:
        raise MeasureError(f"vdd is {vdd:.3g} V in the window")
    if min(p[2] for p in pts) < 0.9 * vdd:
        raise MeasureError("bias_ok is not high in the window: the receiver is not idle yet")
    cur = [p[0] for p in pts]
    return sum(cur) / len(cur), max(cur) - min(cur)


def main(folder="."):
    times, c = read_table(os.path.join(folder, "idd.txt"), ["i", "vdd", "bias_ok"])
    mean, ripple = measure(times, c)
    figure("idd_ua", mean * 1e6, "{:.3f}")
    figure("idd_ripple_ua", ripple * 1e6, "{:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_idd: {e}", file=sys.stderr)
        sys.exit(1)
