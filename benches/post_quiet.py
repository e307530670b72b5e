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
gate_ratio     gate_threshold_mv / threshold_mv: this part's ratio of its gate-referred to its detector-referred
               threshold, with its read error in it (printed only)
prod_lo_mv     the production test's gate-referred lower limit L_LO_MV over this part's gate_ratio: the least
               detector-referred threshold that a part of this ratio passes with (at least 5.25 mV)
prod_hi_mv     L_HI_MV over gate_ratio: the greatest one (at most 19 mV)
prod_reject    1 if this part's gate_threshold_mv lies outside L_LO_MV to L_HI_MV (the test rejects it), else 0
Exits non-zero, printing nothing, on a missing or garbled table, or if wake never rises on the ramp.

The production limits (Lofter datasheet, production threshold test). The tester reads G, atest's ramp from its
held read of the idle vgd to the first wake edge; a part whose detector-referred threshold is D reads
G = r D - e, r its own ratio (the gate step against the detector's, about 1.5) and e its read error (held read
less the true idle vgd). A part passes when L_LO <= G <= L_HI, so its D lies within (L_LO + e) / r and
(L_HI + e) / r; with r inside R_LO to R_HI and |e| at most READ_ERR_MV, every part that passes lies inside
the specification's 5.25 to 19 mV (threshold_spread) when
    L_LO = 5.25 mV x R_HI + READ_ERR_MV        L_HI = 19 mV x R_LO - READ_ERR_MV.
R_LO and R_HI: r = (gate_threshold_mv + start_offset_mv) / threshold_mv (the ratio without the read error) over
the recorded run `signoff sim signoff/lofter.toml quiet --corner ss_cold,ss_hot --samples 40` (lofter_front
extracted, the rest schematic; this deck, with the PMU's and the pad's errors): RECORDED_R (least and greatest
at each corner), widened to GUARD_SIGMA sigmas about each corner's mean where that is wider (the guard band:
40 samples reach about 2.2 sigma; 4 sigma leaves about 3e-5 of parts out on either side).
READ_ERR_MV: the own row tester_start_error's bound, 1 mV (the largest start error at the four corners, with
the PMU's and the pad's errors, is 0.87 mV, ss_cold). L_LO is rounded up and L_HI down to 0.01 mV.
Recorded run (the quiet deck with the PMU's and the pad's errors, 40 samples each): ss_cold r 1.4588 to 1.5875,
mean 1.5089, sigma 0.0291, read error -0.888 to -0.854 mV; ss_hot r 1.4970 to 1.5801, mean 1.5307, sigma 0.0188,
read error -0.799 to -0.714 mV. 4 sigma about ss_cold's mean is the wider at both ends: R_LO 1.3925, R_HI
1.6253, so L_LO = 5.25 x 1.6253 + 1 = 9.54 mV and L_HI = 19 x 1.3925 - 1 = 25.45 mV.
"""
import math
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

# The production limits' derivation (module docstring). RECORDED_R: corner -> (mean, sigma, least, greatest)
# of r over the recorded 40 samples.
BAND_MV = (5.25, 19.0)
RECORDED_R = {"ss_cold": (1.5089, 0.0291, 1.4588, 1.5875), "ss_hot": (1.5307, 0.0188, 1.4970, 1.5801)}
GUARD_SIGMA = 4.0
READ_ERR_MV = 1.0


def ratio_bounds(recorded=None, guard=GUARD_SIGMA):
    """(R_LO, R_HI): the least and greatest ratio over the corners, each corner's extremes widened to its mean
    less and plus guard sigmas where that is wider."""
    recorded = RECORDED_R if recorded is None else recorded
    lo = min(min(least, mean - guard * sigma) for mean, sigma, least, _ in recorded.values())
    hi = max(max(greatest, mean + guard * sigma) for mean, sigma, _, greatest in recorded.values())
    return lo, hi


def production_limits(recorded=None, guard=GUARD_SIGMA, read_err_mv=READ_ERR_MV):
    """(L_LO, L_HI) in mV, gate-referred: L_LO rounded up, L_HI down, to 0.01 mV."""
    r_lo, r_hi = ratio_bounds(recorded, guard)
    l_lo = math.ceil((BAND_MV[0] * r_hi + read_err_mv) * 100 - 1e-9) / 100
    l_hi = math.floor((BAND_MV[1] * r_lo - read_err_mv) * 100 + 1e-9) / 100
    if not l_lo < l_hi:
        raise MeasureError(f"production limits {l_lo} to {l_hi} mV leave no pass band")
    return l_lo, l_hi


def production(thr_mv, gate_mv, limits=None):
    """(gate_ratio, prod_lo_mv, prod_hi_mv, reject 0/1) of one part."""
    l_lo, l_hi = production_limits() if limits is None else limits
    if thr_mv <= 0 or gate_mv <= 0:
        raise MeasureError(f"threshold {thr_mv:.4g} mV, gate threshold {gate_mv:.4g} mV: no ratio")
    ratio = gate_mv / thr_mv
    return ratio, l_lo / ratio, l_hi / ratio, (0 if l_lo <= gate_mv <= l_hi else 1)


def wake_edges(times, wake, vth, t_end=WATCH_END):
    t = [x for x in times if x <= t_end]
    w = wake[:len(t)]
    return len(crossings(t, w, vth, True)) + len(crossings(t, w, vth, False))


def threshold(times, wake, dd, vth, atest=None, ramp_start=RAMP_START):
    """(threshold, idle, gate threshold or None), all in V: dd's change from its idle mean to wake's first
    rising edge after the force ramp's start, and atest's over the same span."""
    idle = mean_between(times, dd, *IDLE)
    if value_at(times, wake, ramp_start) > vth:
        raise MeasureError("wake is already high when the force ramp starts: no threshold")
    ups = [t for t in crossings(times, wake, vth, True) if t > ramp_start]
    if not ups:
        raise MeasureError("wake never rises on the force ramp: no threshold")
    gate = None
    if atest is not None:
        gate = value_at(times, atest, ups[0]) - value_at(times, atest, ramp_start)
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
    ratio, lo, hi, reject = production(thr * 1e3, gate * 1e3)
    figure("wake_edges", edges, "{:d}")
    figure("threshold_mv", thr * 1e3, "{:.4f}")
    figure("idle_mv", idle * 1e3, "{:.4f}")
    figure("gate_threshold_mv", gate * 1e3, "{:.4f}")
    figure("start_error_mv", abs(start) * 1e3, "{:.4f}")
    figure("start_offset_mv", start * 1e3, "{:.4f}")
    figure("gate_ratio", ratio, "{:.4f}")
    figure("prod_lo_mv", lo, "{:.4f}")
    figure("prod_hi_mv", hi, "{:.4f}")
    figure("prod_reject", reject, "{:d}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_quiet: {e}", file=sys.stderr)
        sys.exit(1)
