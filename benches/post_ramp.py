"""Figures of the slow-ramp bench (benches/ramp.sp), from ramp.txt in the run folder ($SIGNOFF_DIR, else the
current one).

Columns (wrdata pairs): time, v(vdd), v(bias_ok), v(wake). The supply ramps up to its settled level, holds, then
ramps down below the operating range. A logic signal is high where it stands above half the supply at that
instant; samples with the supply under 0.2 V, where no device conducts, are not judged.

Prints
  vdd_at_ok_v     v(vdd) when bias_ok first rises (interpolated between samples); if bias_ok is already high at
                  the first judged sample, the supply there
  wake_edges      wake transitions over the whole run
  vdd_at_drop_v   v(vdd) when bias_ok falls on the way down (printed only)
  ok_hyst_mv      vdd_at_ok_v - vdd_at_drop_v, the supply detector's hysteresis (printed only)

It refuses (exit 1, no figure) when the run cannot show these: the supply never reaches 1.5 V or never ramps
back down, bias_ok never rises, rises more than once before the ramp down (no single level), or never falls
on the way down.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

NAMES = ["vdd", "bias_ok", "wake"]
VDD_LEAST = 1.5    # a settled supply below this is no ramp into the operating range
VDD_FLOOR = 0.2    # below this no device conducts and no level is judged
TOP_BAND = 1e-3    # the hold: samples within 1 mV of the highest supply


def edges(times, vdd, x, k_from, k_to):
    """[(time, vdd there, +1 rising / -1 falling)] of x through vdd / 2 over samples k_from..k_to, judged
    samples only; a signal already high at the first judged sample counts as a rise there."""
    found, prev = [], None
    for k in range(k_from, k_to + 1):
        if vdd[k] < VDD_FLOOR:
            prev = None
            continue
        s = x[k] - vdd[k] / 2
        if prev is None:  # first judged sample of a stretch
            if s >= 0:
                found.append((times[k], vdd[k], 1))
            prev = (k, s)
            continue
        kp, sp = prev
        if (sp < 0) != (s < 0):
            frac = sp / (sp - s)
            found.append((times[kp] + frac * (times[k] - times[kp]), vdd[kp] + frac * (vdd[k] - vdd[kp]),
                          1 if s >= 0 else -1))
        prev = (k, s)
    return found


def measure(times, c):
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("time does not rise")
    vdd, ok, wake = c["vdd"], c["bias_ok"], c["wake"]
    top = max(vdd)
    if top < VDD_LEAST:
        raise MeasureError(f"the supply reaches only {top:.3g} V")
    k_last_top = max(k for k in range(len(vdd)) if vdd[k] >= top - TOP_BAND)
    if k_last_top == len(vdd) - 1 or vdd[-1] > top - 0.2:
        raise MeasureError("the supply does not ramp back down")
    up = edges(times, vdd, ok, 0, k_last_top)
    rises = [e for e in up if e[2] > 0]
    if not rises:
        raise MeasureError("bias_ok never rises")
    if len(rises) > 1:
        raise MeasureError(f"bias_ok rises {len(rises)} times before the ramp down")
    down = [e for e in edges(times, vdd, ok, k_last_top, len(vdd) - 1) if e[2] < 0]
    if not down:
        raise MeasureError("bias_ok does not fall on the ramp down")
    n_wake = len(edges(times, vdd, wake, 0, len(vdd) - 1))
    v_ok, v_drop = rises[0][1], down[0][1]
    return {"vdd_at_ok_v": v_ok, "wake_edges": n_wake, "vdd_at_drop_v": v_drop,
            "ok_hyst_mv": (v_ok - v_drop) * 1e3}


def main(folder="."):
    times, c = read_table(os.path.join(folder, "ramp.txt"), NAMES)
    got = measure(times, c)
    figure("vdd_at_ok_v", got["vdd_at_ok_v"], "{:.4f}")
    figure("wake_edges", got["wake_edges"], "{:d}")
    figure("vdd_at_drop_v", got["vdd_at_drop_v"], "{:.4f}")
    figure("ok_hyst_mv", got["ok_hyst_mv"], "{:.1f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_ramp: {e}", file=sys.stderr)
        sys.exit(1)
