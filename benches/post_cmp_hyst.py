"""Figures of the cmp_hyst bench, from cmp_hyst.txt that benches/cmp_hyst.sp writes in its run folder
($SIGNOFF_DIR, else the current folder).

Columns (.tran): v(bin_p) v(bin_n) (the baseband pair's inputs: det_out with the bench's stimulus, rep_out),
v(out) v(ref) (the comparator's inp, inn), v(wake), v(en).
The supply is taken as the highest level of en (a logic level driven to vdd); logic thresholds are half of it.

A wake edge within EN_WINDOW of an edge of en is the driver's (en-driven); every other wake edge is the
comparator's. For each comparator edge the input (inp - inn, and det_out - rep_out) is taken from its trend
just before the edge: the last two samples before wake left its rail (10% or 90%) are extended to the time at
which wake crosses half the supply, so the kick that the comparator's switching throws back onto inp is not read
as part of the trip.
  trip_up_mv, trip_dn_mv  mean input (inp - inn, mV) at the comparator's rising and falling wake edges
  hyst_mv                 trip_up_mv - trip_dn_mv
  hyst_det_mv             the same, referred to det_out - rep_out (printed only)
  en_hold_edges           wake-high episodes while en is low (after EN_WINDOW of grace from en's fall): a
                          rising edge, or wake found high, each counts once
  wake_rise_ns, wake_fall_ns  slowest 10-90% rise and fall of wake among the en-driven edges (printed only)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

NAMES = ["bin_p", "bin_n", "inp", "inn", "wake", "en"]
EN_WINDOW = 1e-6  # s: a wake edge this close after an en edge is the driver's, not the comparator's


def crossings(t, v, level):
    """[(time, +1 rising / -1 falling, index of the first sample past the level)] of v through level."""
    out = []
    for k in range(1, len(v)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0) != (b < 0):
            frac = a / (a - b)
            out.append((t[k - 1] + frac * (t[k] - t[k - 1]), 1 if b >= 0 else -1, k))
    return out


def level_time(t, v, level, k_from, k_to):
    """Interpolated time at which v crosses level between samples k_from and k_to (searching forward)."""
    for k in range(max(k_from, 1), k_to + 1):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0) != (b < 0) or b == 0:
            frac = a / (a - b) if a != b else 1.0
            return t[k - 1] + frac * (t[k] - t[k - 1])
    raise MeasureError(f"no crossing of {level:.3g} V near t = {t[k_to]:.6g} s")


def trend_at(t, x, k_pre, tc):
    """x extended from its trend over samples k_pre - 1, k_pre to the time tc."""
    if k_pre < 1:
        raise MeasureError("a wake edge lies at the very start of the run")
    dt = t[k_pre] - t[k_pre - 1]
    slope = (x[k_pre] - x[k_pre - 1]) / dt if dt > 0 else 0.0
    return x[k_pre] + slope * (tc - t[k_pre])


def measure(t, c):
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not rise")
    vdd = max(c["en"])
    if vdd < 1.0:
        raise MeasureError(f"en never reaches a logic high (highest {vdd:.3g} V)")
    half = vdd / 2
    wake, en = c["wake"], c["en"]
    x = [p - n for p, n in zip(c["inp"], c["inn"])]
    xd = [p - n for p, n in zip(c["bin_p"], c["bin_n"])]
    en_edges = crossings(t, en, half)
    wake_edges = crossings(t, wake, half)

    def en_driven(tc):
        return any(0 <= tc - te <= EN_WINDOW for te, _, _ in en_edges)

    def en_high(tc):
        k = next((i for i, ti in enumerate(t) if ti >= tc), len(t) - 1)
        return en[k] > half

    ups, dns, ups_d, dns_d, rises, falls = [], [], [], [], [], []
    for tc, sense, k in wake_edges:
        if en_driven(tc):
            lo, hi = 0.1 * vdd, 0.9 * vdd
            before, after = (lo, hi) if sense > 0 else (hi, lo)
            k0 = k - 1  # the last sample still on the rail that wake leaves
            while k0 > 0 and (wake[k0] > before if sense > 0 else wake[k0] < before):
                k0 -= 1
            k1 = k  # the first sample on the rail that wake reaches
            while k1 < len(t) - 1 and (wake[k1] < after if sense > 0 else wake[k1] > after):
                k1 += 1
            if (wake[k1] < after) if sense > 0 else (wake[k1] > after):
                raise MeasureError(f"wake never completes its edge after t = {tc:.6g} s")
            duration = level_time(t, wake, after, k, k1) - level_time(t, wake, before, k0 + 1, k)
            (rises if sense > 0 else falls).append(duration)
            continue
        if not en_high(tc):
            continue  # counted below as a hold failure
        # The last sample before wake left its rail.
        kp = k - 1
        while kp > 0 and (wake[kp] > 0.1 * vdd if sense > 0 else wake[kp] < 0.9 * vdd):
            kp -= 1
        (ups if sense > 0 else dns).append(trend_at(t, x, kp, tc))
        (ups_d if sense > 0 else dns_d).append(trend_at(t, xd, kp, tc))
    if not ups or not dns:
        raise MeasureError(f"the comparator made {len(ups)} rising and {len(dns)} falling wake edges with en "
                           "high; each trip needs at least one")
    if not rises or not falls:
        raise MeasureError("no en-driven wake edge to time (the bench must take wake up and down through en)")

    # en-low intervals: wake-high episodes after the grace window.
    intervals, start = [], (t[0] if en[0] <= half else None)
    for te, sense, _ in en_edges:
        if sense < 0:
            start = te
        elif start is not None:
            intervals.append((start, te))
            start = None
    if start is not None:
        intervals.append((start, t[-1]))
    if not intervals:
        raise MeasureError("en is never low: the hold is not exercised")
    held = 0
    for a, b in intervals:
        high = False
        for ti, w in zip(t, wake):
            if ti < a + EN_WINDOW or ti > b:
                continue
            if w > half and not high:
                held += 1
            high = w > half
    up, dn = sum(ups) / len(ups), sum(dns) / len(dns)
    up_d, dn_d = sum(ups_d) / len(ups_d), sum(dns_d) / len(dns_d)
    return {"trip_up_mv": up * 1e3, "trip_dn_mv": dn * 1e3, "hyst_mv": (up - dn) * 1e3,
            "hyst_det_mv": (up_d - dn_d) * 1e3, "en_hold_edges": held,
            "wake_rise_ns": max(rises) * 1e9, "wake_fall_ns": max(falls) * 1e9}


def main(folder="."):
    t, c = read_table(os.path.join(folder, "cmp_hyst.txt"), NAMES)
    f = measure(t, c)
    for name in ("hyst_mv", "trip_up_mv", "trip_dn_mv", "hyst_det_mv", "wake_rise_ns", "wake_fall_ns"):
        figure(name, f[name])
    figure("en_hold_edges", f["en_hold_edges"], "{:d}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_cmp_hyst: {e}", file=sys.stderr)
        sys.exit(1)
