"""Figures of bench threshold, from threshold.txt in the run folder (written by benches/threshold.sp).

threshold_mv       change of v(det_out) - v(rep_out) from its idle value (mean over 50 to 54 us) to wake's first
                   rising edge after the force ramp starts (125 us), in mV: the same figure as bench quiet's
idle_mv            the idle v(det_out) - v(rep_out), in mV (printed only)
gate_threshold_mv  the change of v(atest), the forced gate node, from the ramp's start to the same edge, in mV
                   (printed only; the ramp here starts at the true idle vgd)
Exits non-zero, printing nothing, on a missing or garbled table, a supply under 1 V at the run's end, a run
that ends before the ramp, wake already high at the ramp's start, or no wake edge on the ramp.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402
from frames import value_at  # noqa: E402
from post_quiet import threshold  # noqa: E402

TABLE = "threshold.txt"
NAMES = ["vdd", "wake", "dd", "atest"]
RAMP_START = 125e-6


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    vdd = value_at(times, c["vdd"], times[-1])
    if vdd < 1.0:
        raise MeasureError(f"vdd is {vdd:.3g} V at the end of the run")
    if times[-1] < RAMP_START:
        raise MeasureError("the run ends before the threshold ramp")
    thr, idle, gate = threshold(times, c["wake"], c["dd"], vdd / 2, c["atest"], RAMP_START)
    figure("threshold_mv", thr * 1e3, "{:.4f}")
    figure("idle_mv", idle * 1e3, "{:.4f}")
    figure("gate_threshold_mv", gate * 1e3, "{:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_threshold: {e}", file=sys.stderr)
        sys.exit(1)
