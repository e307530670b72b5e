"""Figures of bench step, from step.txt (v(vdd), v(wake), v(bias_ok), det_out - rep_out) of benches/step.sp.

wake_edges       wake transitions across half the supply from 30 to 80 us (the steps are at 40 and 60 us)
step_dd_mv       the largest excursion of v(det_out) - v(rep_out) from its value at 39 us, 39 to 80 us (mV):
                 how close the step brings the detector to its threshold
Refuses (exits non-zero) if the run is shorter than 80 us or bias_ok is not high at 30 us.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402

WATCH = (30e-6, 80e-6)
REF_T = 39e-6


def measure(times, c):
    if times[-1] < WATCH[1] * 0.999:
        raise MeasureError("the run ends before 80 us")
    vdd = value_at(times, c["vdd"], WATCH[0])
    if vdd < 1.0:
        raise MeasureError(f"vdd is {vdd:.3g} V at 30 us")
    if value_at(times, c["bias_ok"], WATCH[0]) < 0.9 * vdd:
        raise MeasureError("bias_ok is not high at 30 us: start-up is not over")
    sel = [k for k, t in enumerate(times) if WATCH[0] <= t <= WATCH[1]]
    t = [times[k] for k in sel]
    w = [c["wake"][k] for k in sel]
    edges = len(crossings(t, w, vdd / 2, True)) + len(crossings(t, w, vdd / 2, False))
    ref = value_at(times, c["dd"], REF_T)
    exc = max(abs(c["dd"][k] - ref) for k in sel if times[k] >= REF_T)
    return edges, exc


def main(folder="."):
    times, c = read_table(os.path.join(folder, "step.txt"), ["vdd", "wake", "bias_ok", "dd"])
    edges, exc = measure(times, c)
    figure("wake_edges", edges, "{:d}")
    figure("step_dd_mv", exc * 1e3, "{:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_step: {e}", file=sys.stderr)
        sys.exit(1)
