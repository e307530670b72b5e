"""Figures of bench chatter, from chatter.txt in the run folder (written by benches/chatter.sp).

The deck's force runs, after the tester's read of vgd, an approach ramp up to wake's first edge and back down,
then a slow triangle about the level held at that edge; cyc counts the triangle's bottoms (0 on the approach, k
in the k-th cycle, bottom to bottom). A cycle is one crossing of the threshold up and back.

edges_per_crossing_max  the most rising wake edges (across half the supply) in one cycle
edges_per_crossing_min  the fewest (0: a crossing that never woke)
crossings               the number of whole cycles read (the deck runs CYCLES)
extra_edges             rising edges beyond one per cycle, summed over the cycles (printed only)
approach_edges          rising edges on the approach, up and back at the production ramp's slope, from its
                        start to the first bottom (printed only)
rise_margin_gate_mv     the least distance, in the force's own terms (gate-referred, noise left out), from a
                        cycle's top down to its last rising edge (printed only)
fall_margin_gate_mv     the least distance from a cycle's last falling edge down to its bottom (printed only)
noise_gate_mv_rms       rms of the noise added to the force, from 160 us (printed only)
bb_noise_mv_rms         rms of the baseband's output out - ref about a straight line fitted on each leg of each
                        cycle (bottom to top, top to bottom, less TRIM at each end), time-weighted: the noise
                        that the comparator meets, to set beside the baseband's .noise (printed only)
Exits non-zero, printing nothing, on a missing or garbled table, a low supply, wake high where the approach
starts, fewer than CYCLES whole cycles, wake high at a cycle's bottom (the ramp did not pass the falling
trip), or a run with no noise on the force.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402

TABLE = "chatter.txt"
NAMES = ["vdd", "wake", "dd", "atest", "tri", "cyc", "nz", "bb"]
RAMP_START = 165e-6     # the approach ramp's start
NOISE_START = 160e-6    # the noise's start
CYCLES = 2              # whole cycles the deck runs
VDD_MIN = 1.0
TRIM = 5e-6             # left out at each end of a leg (the turn) in the baseband's noise
GRID = 50e-9            # the baseband's output resampled at this step for its noise


def bottoms(times, cyc, count):
    """Times at which cyc first reaches k - 1/2 rising, for k = 1 .. count (cyc steps by one at each bottom)."""
    found = []
    k = 1
    for i in range(1, len(times)):
        while k <= count and cyc[i - 1] < k - 0.5 <= cyc[i]:
            a, b = cyc[i - 1], cyc[i]
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (k - 0.5 - a) / (b - a))
            k += 1
    return found


def between(edges, t0, t1):
    return [t for t in edges if t0 < t <= t1]


def line_residual(times, values, t0, t1, step=GRID):
    """Residuals of values about their least-squares line over [t0, t1], resampled at step."""
    n = int((t1 - t0) / step)
    if n < 10:
        raise MeasureError(f"a leg of {(t1 - t0) * 1e6:.3g} us is too short for the baseband's noise")
    ts = [t0 + k * step for k in range(n + 1)]
    vs = [value_at(times, values, t) for t in ts]
    tm = sum(ts) / len(ts)
    vm = sum(vs) / len(vs)
    slope = sum((t - tm) * (v - vm) for t, v in zip(ts, vs)) / sum((t - tm) ** 2 for t in ts)
    return [v - vm - slope * (t - tm) for t, v in zip(ts, vs)]


def measure(times, c):
    """{max, min, counts, approach, extra, rise_margin, fall_margin, noise} (margins and noise in V)."""
    vdd = c["vdd"][-1]
    if vdd < VDD_MIN:
        raise MeasureError(f"vdd is {vdd:.3g} V at the end of the run")
    vth = vdd / 2
    if times[-1] <= RAMP_START:
        raise MeasureError("the run ends before the approach ramp")
    if value_at(times, c["wake"], RAMP_START) > vth:
        raise MeasureError("wake is already high when the approach starts")
    bots = bottoms(times, c["cyc"], CYCLES + 1)
    if len(bots) < CYCLES + 1:
        raise MeasureError(f"the run holds {max(0, len(bots) - 1)} whole cycles, not {CYCLES}")
    ups = crossings(times, c["wake"], vth, True)
    downs = crossings(times, c["wake"], vth, False)
    approach = len(between(ups, RAMP_START, bots[0]))
    counts, rise_m, fall_m, resid = [], [], [], []
    for k in range(CYCLES):
        t0, t1 = bots[k], bots[k + 1]
        for t in (t0, t1):
            if value_at(times, c["wake"], t) > vth:
                raise MeasureError(f"wake is high at the bottom at {t * 1e6:.1f} us: the ramp does not pass "
                                   "the falling trip")
        u = between(ups, t0, t1)
        d = between(downs, t0, t1)
        counts.append(len(u))
        seg = [(tri, t) for t, tri in zip(times, c["tri"]) if t0 <= t <= t1]
        top, t_top = max(seg)
        resid += line_residual(times, c["bb"], t0 + TRIM, t_top - TRIM)
        resid += line_residual(times, c["bb"], t_top + TRIM, t1 - TRIM)
        bottom = min(value_at(times, c["tri"], t0), value_at(times, c["tri"], t1))
        if u:
            rise_m.append(top - value_at(times, c["tri"], u[-1]))
        if d:
            fall_m.append(value_at(times, c["tri"], d[-1]) - bottom)
    noise = [v for t, v in zip(times, c["nz"]) if t >= NOISE_START]
    if len(noise) < 10:
        raise MeasureError("fewer than ten noise samples")
    rms = math.sqrt(sum(v * v for v in noise) / len(noise))
    if rms <= 0:
        raise MeasureError("no noise on the force")
    return {"max": max(counts), "min": min(counts), "counts": counts, "approach": approach,
            "extra": sum(max(0, n - 1) for n in counts),
            "rise_margin": min(rise_m) if rise_m else None, "fall_margin": min(fall_m) if fall_m else None,
            "noise": rms, "bb_noise": math.sqrt(sum(v * v for v in resid) / len(resid))}


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    r = measure(times, c)
    print("# rising wake edges in each cycle: " + " ".join(str(n) for n in r["counts"]))
    figure("edges_per_crossing_max", r["max"], "{:d}")
    figure("edges_per_crossing_min", r["min"], "{:d}")
    figure("crossings", len(r["counts"]), "{:d}")
    figure("extra_edges", r["extra"], "{:d}")
    figure("approach_edges", r["approach"], "{:d}")
    if r["rise_margin"] is not None:
        figure("rise_margin_gate_mv", r["rise_margin"] * 1e3, "{:.3f}")
    if r["fall_margin"] is not None:
        figure("fall_margin_gate_mv", r["fall_margin"] * 1e3, "{:.3f}")
    figure("noise_gate_mv_rms", r["noise"] * 1e3, "{:.4f}")
    figure("bb_noise_mv_rms", r["bb_noise"] * 1e3, "{:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_chatter: {e}", file=sys.stderr)
        sys.exit(1)
