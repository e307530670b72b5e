"""Figure of the bias loop bench (benches/bias_loop.sp), from bias_loop.txt in the run folder ($SIGNOFF_DIR, else
the current one).

Columns (wrdata, complex): frequency, T (the core's loop gain, Middlebrook double injection), the core current at
the operating point and the start-up branch current there (both constant, imaginary part 0).

Prints
  peak_gain_db   the largest |T| over the swept frequencies, 20 log10 |T|

It refuses (exit 1, no figure) when the operating point is not the running core's: a core current outside 0.5 to 2
times its design value (an off core has a loop gain near zero, which would pass), or a start-up branch still
drawing 1% of the core current or more (the loop would be measured with the kick on).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

TABLE = "bias_loop.txt"
NAMES = ["t", "icore", "istart"]
CORE_DESIGN_A = 3.5e-6   # unit device Na at tt, as in post_startup.py
BAND = (0.5, 2.0)         # the corners move the core current by about -30% / +45%
START_MAX = 0.01          # start-up branch current over core current: the cell's own row


def measure(path=TABLE):
    f, c = read_table(path, NAMES, complex_values=True)
    if any(f[k] <= f[k - 1] for k in range(1, len(f))) or f[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    icore = c["icore"][0].real
    istart = c["istart"][0].real
    lo, hi = BAND[0] * CORE_DESIGN_A, BAND[1] * CORE_DESIGN_A
    if not lo <= icore <= hi:
        raise MeasureError(f"core current at the operating point {icore * 1e6:.4g} uA lies outside "
                           f"{lo * 1e6:g} to {hi * 1e6:g} uA: the loop was not measured on the running core")
    if abs(istart) >= START_MAX * icore:
        raise MeasureError(f"start-up branch draws {100 * abs(istart) / icore:.3g}% of the core current at the "
                           f"operating point: the loop was measured with the start-up injecting")
    mags = [abs(t) for t in c["t"]]
    if min(mags) <= 0:
        raise MeasureError(f"{path}: |T| is zero at some frequency")
    return 20 * math.log10(max(mags))


def main():
    try:
        figure("peak_gain_db", measure(os.path.join(os.environ.get("SIGNOFF_DIR") or ".", TABLE)))
    except MeasureError as e:
        print(f"post_bias_loop: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
