"""Figures of the mux_read bench, from mux_read.txt that benches/mux_read.sp writes in its run folder
($SIGNOFF_DIR, else the current folder).

Columns (.tran): v(a0) v(a1) v(a2) v(f) v(vg_det) v(com) v(en) v(sel0) v(sel1) v(relay), then i(vamux) and
i(vaimux) (A: the mux's supply and its bias input). The logic supply is taken as the highest level of en;
logic thresholds are half of it, and the relay (the tester's) is closed above 0.5 V.

The run is cut into selections: runs of samples with en high and one code 2 sel1 + sel0. The longest run of
each code is that code's selection, and its last WINDOW (force: the last WINDOW with the relay closed) is
where it is read, as a mean (ending MARGIN before the selection or the relay's closing ends).
  read_error_mv      |(com at code 0 - com at code 1) - (a0 at code 0 - a1 at code 1)|
  force_error_mv     |f - com| at code 3 with the relay closed
  kick_mv            largest move of a0 or a1 from its value before en first rises (mean over the first
                     QUIET seconds): switch-on, channel changes, switch-off. In the receiver a0 and a1 are
                     det_out and rep_out, which the force channel moves by design (vgd is det_out's gate, and
                     vg_det its replica's), so code 3 and the SETTLE after it are left out
  kick_a2_mv         the same for a2 (printed only; bb out follows det_out, so the same span is left out)
  kick_f_mv          the same for f - vg_det (what the detector sees: vgd against its replica's gate, which
                     hangs from vg_det too), outside code 3 and the SETTLE after it (printed only)
  read_a2_error_mv   |(com at code 2 - com at code 0) - (a2 - a0)|: a large difference (printed only)
  mux_idd_off_ua     supply plus bias input over the first QUIET seconds (en low) (printed only)
  mux_idd_on_ua      the same over code 1's read window (printed only)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, mean_between, read_table  # noqa: E402

NAMES = ["a0", "a1", "a2", "f", "vg_det", "com", "en", "sel0", "sel1", "relay", "i_mux", "i_ib"]
WINDOW = 10e-6   # s: a read is the mean over the last WINDOW of its selection, ending MARGIN before its end
MARGIN = 1e-6    # s: keeps the next selection's first samples out of a read
QUIET = 5e-6     # s: the reference values before en first rises
SETTLE = 10e-6   # s: f is left to settle this long after the force selection ends
MIN_SELECTION = 3 * WINDOW


def selections(t, c, half):
    """{code: (start, end)} of the longest run of samples with en high at each code."""
    runs, cur, start = [], None, None
    for ti, en, s0, s1 in zip(t, c["en"], c["sel0"], c["sel1"]):
        code = (2 * (s1 > half) + (s0 > half)) if en > half else None
        if code != cur:
            if cur is not None:
                runs.append((cur, start, ti))
            cur, start = code, ti
    if cur is not None:
        runs.append((cur, start, t[-1]))
    best = {}
    for code, a, b in runs:
        if code not in best or b - a > best[code][1] - best[code][0]:
            best[code] = (a, b)
    for code in range(4):
        if code not in best:
            raise MeasureError(f"the run never selects code {code} with en high")
        a, b = best[code]
        if b - a < MIN_SELECTION:
            raise MeasureError(f"code {code} is selected for only {(b - a) * 1e6:.3g} us")
    return best


def measure(t, c):
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not rise")
    vdd = max(c["en"])
    if vdd < 1.0:
        raise MeasureError(f"en never reaches a logic high (highest {vdd:.3g} V)")
    half = vdd / 2
    sel = selections(t, c, half)
    t_on = next(ti for ti, en in zip(t, c["en"]) if en > half)
    if t_on - t[0] < QUIET:
        raise MeasureError("en rises before the quiet reference window ends")

    def read(code, name):
        a, b = sel[code]
        return mean_between(t, c[name], b - MARGIN - WINDOW, b - MARGIN)

    com0, com1, com2 = read(0, "com"), read(1, "com"), read(2, "com")
    a0, a1, a2 = read(0, "a0"), read(1, "a1"), read(2, "a2")
    read_error = abs((com0 - com1) - (a0 - a1))
    read_a2_error = abs((com2 - com0) - (a2 - a0))

    # Force: the last WINDOW of code 3 with the relay closed.
    fa, fb = sel[3]
    closed = [ti for ti, r in zip(t, c["relay"]) if fa <= ti <= fb and r > 0.5]
    if not closed or closed[-1] - closed[0] < WINDOW:
        raise MeasureError("the tester's relay is not closed for a whole window while code 3 is selected")
    end = closed[-1] - MARGIN
    force_error = abs(mean_between(t, c["f"], end - WINDOW, end) - mean_between(t, c["com"], end - WINDOW, end))

    c = dict(c, f_rel=[x - v for x, v in zip(c["f"], c["vg_det"])])
    ref = {n: mean_between(t, c[n], t[0], t[0] + QUIET) for n in ("a0", "a1", "a2", "f_rel")}
    outside = [k for k, ti in enumerate(t) if not fa <= ti <= fb + SETTLE]
    if not outside:
        raise MeasureError("no samples outside the force selection")

    def kick_of(name):
        return max(abs(c[name][k] - ref[name]) for k in outside)

    kick = max(kick_of("a0"), kick_of("a1"))
    kick_a2, kick_f = kick_of("a2"), kick_of("f_rel")

    idd = [(i + j) for i, j in zip(c["i_mux"], c["i_ib"])]
    idd_off = mean_between(t, idd, t[0], t[0] + QUIET)
    _, b = sel[1]
    idd_on = mean_between(t, idd, b - MARGIN - WINDOW, b - MARGIN)
    return {"read_error_mv": read_error * 1e3, "force_error_mv": force_error * 1e3, "kick_mv": kick * 1e3,
            "kick_a2_mv": kick_a2 * 1e3, "kick_f_mv": kick_f * 1e3, "read_a2_error_mv": read_a2_error * 1e3,
            "mux_idd_off_ua": idd_off * 1e6, "mux_idd_on_ua": idd_on * 1e6}


def main(folder="."):
    t, c = read_table(os.path.join(folder, "mux_read.txt"), NAMES)
    f = measure(t, c)
    for name in ("read_error_mv", "force_error_mv", "kick_mv", "kick_a2_mv", "kick_f_mv", "read_a2_error_mv",
                 "mux_idd_off_ua", "mux_idd_on_ua"):
        figure(name, f[name])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_mux_read: {e}", file=sys.stderr)
        sys.exit(1)
