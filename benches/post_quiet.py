"""Figures of bench quiet, from quiet.txt in the run folder (written by benches/quiet.sp).

wake_edges     transitions of wake across half the supply from 0 to 50 us (start-up, input terminated)
threshold_mv   change of v(det_out) - v(rep_out) from its idle value (mean over 50 to 54 us) to the first
               rising wake edge after the force ramp starts (165 us), in mV
idle_mv        the idle v(det_out) - v(rep_out), in mV (the designed imbalance: about -10 mV)
gate_threshold_mv  the change of v(atest), the forced gate node, from the ramp's start to the same wake edge,
               in mV: the production tester's gate-referred limit (n X, with n from this run)
start_error_mv the size of the tester's start point error: v(atest) at the ramp's start (the value that the
               tester read through atest and holds) against the true idle vgd (v(vgd), probed inside, mean over
               50 to 54 us, before the mux is enabled), in mV
start_offset_mv  the same error with its sign (read minus true; printed only)
Exits non-zero, printing nothing, on a missing or garbled table, or if wake never rises on the ramp.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, mean_between, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402

TABLE = "quiet.txt"
NAMES = ["vdd", "wake", "mux_en", "dd", "atest", "vgd"]
WATCH_END = 50e-6
IDLE = (50e-6, 54e-6)
RAMP_START = 165e-6


def wake_edges(times, wake, vth, t_end=WATCH_END):
    t = [x for x in times if x <= t_end]
    w = wake[:len(t)]
    return len(crossings(t, w, vth, True)) + len(crossings(t, w, vth, False))


def threshold(times, wake, dd, vth, atest=None):
    """(threshold, idle, gate threshold or None), all in V."""
    idle = mean_between(times, dd, *IDLE)
    if value_at(times, wake, RAMP_START) > vth:
        raise MeasureError("wake is already high when the force ramp starts: no threshold")
    ups = [t for t in crossings(times, wake, vth, True) if t > RAMP_START]
    if not ups:
        raise MeasureError("wake never rises on the force ramp: no threshold")
    gate = None
    if atest is not None:
        gate = value_at(times, atest, ups[0]) - value_at(times, atest, RAMP_START)
    return (value_at(times, dd, ups[0]) - idle), idle, gate


def start_error(times, atest, vgd):
    """The tester's start point (atest at the ramp's start) minus the true idle vgd, in V."""
    return value_at(times, atest, RAMP_START) - mean_between(times, vgd, *IDLE)


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    vdd = value_at(times, c["vdd"], times[-1])
    if vdd < 1.0:
        raise MeasureError(f"vdd is {vdd:.3g} V at the end of the run")
    if times[-1] < RAMP_START:
        raise MeasureError("the run ends before the threshold ramp")
    edges = wake_edges(times, c["wake"], vdd / 2)
    thr, idle, gate = threshold(times, c["wake"], c["dd"], vdd / 2, c["atest"])
    start = start_error(times, c["atest"], c["vgd"])
    figure("wake_edges", edges, "{:d}")
    figure("threshold_mv", thr * 1e3, "{:.4f}")
    figure("idle_mv", idle * 1e3, "{:.4f}")
    figure("gate_threshold_mv", gate * 1e3, "{:.4f}")
    figure("start_error_mv", abs(start) * 1e3, "{:.4f}")
    figure("start_offset_mv", start * 1e3, "{:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_quiet: {e}", file=sys.stderr)
        sys.exit(1)
