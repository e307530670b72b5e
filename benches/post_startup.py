"""Figures of the start-up bench (benches/startup.sp), from startup.txt in the run folder ($SIGNOFF_DIR, else the
current one).

Columns (wrdata pairs): time, core current (unit device Na, A), start-up branch current (A), v(bias_ok), v(vdd).
The supply ramp starts at t = 0.

Prints
  t_start_us          time from the ramp's start at which the core current enters, and then stays within, 5% of
                      its settled value (the mean over the run's last 5 us)
  core_ua             settled core current
  startup_branch_pct  start-up branch current over core current at the end (mean of the last 5 us), in %
  bias_ok_us          time at which bias_ok first crosses half the settled supply, rising

A core that has not started by the run's end (its settled current under half the design value: it sits on
leakage, which looks steady), or whose current still moves by more than 1% over the last 5 us (it is still
starting, or creeping, when the run ends), gets t_start_us = the run's length, a lower bound that fails the
start-up row, and its core_ua; startup_branch_pct and bias_ok_us are then left out (a share of a current that
has not settled means nothing). Without this a core that stays off sits on leakage and t_start would come out
early, and a core that starts late by leakage alone would give no figure at all.
It refuses (exit 1, no figure) when the run cannot show a start either way: bias_ok never rose with the core
current in its band, or the settled core current lies above the band.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

TABLE = "startup.txt"
NAMES = ["icore", "istart", "bias_ok", "vdd"]

# The core's design current at tt: the unit device Na, 4 um at M1's 0.875 uA/um.
CORE_DESIGN_A = 3.5e-6
# Band for the settled core current: 0.5 to 2 times the design value. A constant-gm core moves about -30% / +45%
# over the corners, well inside; a core that never started sits on leakage (pA to nA), far outside.
BAND = (0.5, 2.0)
WINDOW_S = 5e-6      # settled value: mean over the last 5 us
ENTRY = 0.05         # t_start: within 5% of the settled value
STEADY = 0.01        # the last 5 us may vary by at most 1% of the settled value


def mean_over(t, y, t0):
    """Time-weighted mean of y over t >= t0 (trapezoids; the time steps are uneven)."""
    area = 0.0
    for k in range(1, len(t)):
        if t[k] <= t0:
            continue
        a = max(t[k - 1], t0)
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
        area += 0.5 * (ya + y[k]) * (t[k] - a)
    return area / (t[-1] - t0)


def first_rise(t, y, level):
    """First time y crosses level rising (linear interpolation), or None."""
    for k in range(1, len(t)):
        if y[k - 1] < level <= y[k]:
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return None


def measure(path=TABLE):
    t, c = read_table(path, NAMES)
    core, start, ok, vdd = c["icore"], c["istart"], c["bias_ok"], c["vdd"]
    if any(t[k] <= t[k - 1] for k in range(1, len(t))):
        raise MeasureError(f"{path}: time does not increase")
    t_end = t[-1]
    t0 = t_end - WINDOW_S
    if t[0] > 0 or t0 <= 0:
        raise MeasureError(f"{path}: the run must start at the ramp (t = 0) and last longer than {WINDOW_S * 1e6:g} us")
    last = [k for k in range(len(t)) if t[k] >= t0]
    settled = mean_over(t, core, t0)
    v_settled = mean_over(t, vdd, t0)

    lo, hi = BAND[0] * CORE_DESIGN_A, BAND[1] * CORE_DESIGN_A
    if settled < lo:
        print(f"# the core has not started within the run: settled core current {settled * 1e6:.4g} uA, under "
              f"{lo * 1e6:g} uA ({BAND[0]:g} times the design value); t_start is at least the run's "
              f"{t_end * 1e6:g} us")
        return {"t_start_us": t_end * 1e6, "core_ua": settled * 1e6}
    if settled > hi:
        raise MeasureError(f"settled core current {settled * 1e6:.4g} uA lies outside {lo * 1e6:g} to {hi * 1e6:g} uA "
                           f"({BAND[0]:g} to {BAND[1]:g} times the design value): above the band")
    swing = max(core[k] for k in last) - min(core[k] for k in last)
    if swing > STEADY * settled:
        print(f"# the core current still moves by {100 * swing / settled:.3g}% over the last {WINDOW_S * 1e6:g} us "
              f"(limit {100 * STEADY:g}%): it has not settled within the run; t_start is at least the run's "
              f"{t_end * 1e6:g} us")
        return {"t_start_us": t_end * 1e6, "core_ua": settled * 1e6}
    t_ok = first_rise(t, ok, v_settled / 2)
    if t_ok is None:
        raise MeasureError(f"bias_ok never rose past {v_settled / 2:.3g} V within the run ({t_end * 1e6:g} us)")

    # Entry: the sample after the last one outside the 5% band, interpolated onto the band's edge.
    band = ENTRY * settled
    out = [k for k in range(len(t)) if abs(core[k] - settled) > band]
    if not out:
        t_start = t[0]
    else:
        k = out[-1]
        if k == len(t) - 1:
            raise MeasureError("core current ends outside 5% of its own settled value")
        edge = settled + (band if core[k] > settled else -band)
        t_start = t[k] + (edge - core[k]) * (t[k + 1] - t[k]) / (core[k + 1] - core[k])
    pct = 100 * mean_over(t, [abs(x) for x in start], t0) / settled
    return {"t_start_us": t_start * 1e6, "core_ua": settled * 1e6, "startup_branch_pct": pct, "bias_ok_us": t_ok * 1e6}


def main():
    try:
        got = measure(os.path.join(os.environ.get("SIGNOFF_DIR") or ".", TABLE))
        names = [n for n in ("t_start_us", "core_ua", "startup_branch_pct", "bias_ok_us") if n in got]
        bad = [n for n in names if not math.isfinite(got[n])]
        if bad:
            raise MeasureError(f"no finite value for {', '.join(bad)}")
        for name in names:
            figure(name, got[name])
    except MeasureError as e:
        print(f"post_startup: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
