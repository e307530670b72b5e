"""Figures of the bb_ac bench, from the tables that benches/bb_ac.sp writes in its run folder ($SIGNOFF_DIR,
else the current folder).

bb_ac.txt (.ac, complex): v(inp) v(inn) v(out) v(ref), and the comparator's state node comp at the operating point
  (a constant column). H = (out - ref) / (inp - inn).
  gain_db   20 log10 |H| at the lowest frequency, which must lie at least a decade below the pole.
  pole_khz  the first frequency at which |H| falls 3.01 dB below that, interpolated in log frequency.
bb_dc.txt (.dc of det_out over +-1 mV): v(inp) v(inn) v(out) v(ref), then the ammeter currents i(vabb)
  i(vaibb) i(vacmp) i(vaicmp) (A).
  dc_offset_mv  (out - ref) at inp = inn, divided by the low-frequency gain (referred to the input), in mV.
  gain_dc_db    slope of out - ref against inp - inn at inp = inn (printed as a check on gain_db).
  bb_idd_ua, cmp_idd_ua  each block's supply current plus its bias input, at inp = inn.
  ib_bb_ua      the bias current that lofter_bias sources into the baseband (printed as a check).
It refuses (exit 1, no figure) when the comparator stands high at the .ac operating point (COMP_HIGH_V or more
on comp: the pole is to be taken in its idle, low state), or when ib_bb lies outside 0.5 to 2 times its 2 uA
design value: the bench then did not run on a started lofter_bias, and a gain or pole measured on an unbiased
pair means nothing.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

AC_NAMES = ["inp", "inn", "out", "ref", "comp"]
COMP_HIGH_V = 0.8         # comp is a logic node: 0 V low, vdd (1.62 V or more) high
DC_NAMES = ["inp", "inn", "out", "ref", "i_bb", "i_ibb", "i_cmp", "i_icmp"]
IB_BB_DESIGN_A = 2e-6     # ib_bb at tt; the constant-gm core moves it -26% / +36% over the corners
IB_BAND = (0.5, 2.0)


def transfer(cols):
    """(out - ref) / (inp - inn) at each frequency."""
    h = []
    for vp, vn, vo, vr in zip(cols["inp"], cols["inn"], cols["out"], cols["ref"]):
        vin = vp - vn
        if abs(vin) == 0:
            raise MeasureError("no differential input at some frequency")
        h.append((vo - vr) / vin)
    return h


def gain_and_pole(freq, h):
    """(gain in dB at the lowest frequency, -3 dB frequency in Hz) of a low-pass response."""
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("the frequencies do not rise from a positive start")
    mags = [abs(x) for x in h]
    if mags[0] <= 0:
        raise MeasureError("zero gain at the lowest frequency")
    db = [20 * math.log10(m) if m > 0 else -400.0 for m in mags]
    target = db[0] - 10 * math.log10(2)
    for k in range(1, len(db)):
        if db[k] < target:
            f0, f1 = math.log10(freq[k - 1]), math.log10(freq[k])
            frac = (db[k - 1] - target) / (db[k - 1] - db[k])
            pole = 10 ** (f0 + frac * (f1 - f0))
            if pole < 10 * freq[0]:
                raise MeasureError(f"the pole ({pole:.4g} Hz) is within a decade of the lowest frequency")
            return db[0], pole
    raise MeasureError("the response never falls 3 dB below its low-frequency gain")


def balance(cols):
    """(out - ref at inp = inn in V, slope of out - ref against inp - inn, index nearest balance)."""
    x = [p - n for p, n in zip(cols["inp"], cols["inn"])]
    y = [o - r for o, r in zip(cols["out"], cols["ref"])]
    if any(b <= a for a, b in zip(x, x[1:])):
        raise MeasureError("the DC sweep's differential input does not rise monotonically")
    for k in range(1, len(x)):
        if x[k - 1] <= 0 <= x[k]:
            frac = -x[k - 1] / (x[k] - x[k - 1])
            y0 = y[k - 1] + frac * (y[k] - y[k - 1])
            slope = (y[k] - y[k - 1]) / (x[k] - x[k - 1])
            nearest = k - 1 if frac < 0.5 else k
            return y0, slope, nearest
    raise MeasureError("the DC sweep does not pass through inp = inn")


def main(folder="."):
    freq, ac = read_table(os.path.join(folder, "bb_ac.txt"), AC_NAMES, complex_values=True)
    if ac["comp"][0].real >= COMP_HIGH_V:
        raise MeasureError("the comparator stands high at the .ac operating point "
                           f"(comp = {ac['comp'][0].real:.3g} V)")
    gain_db, pole = gain_and_pole(freq, transfer(ac))
    _, dc = read_table(os.path.join(folder, "bb_dc.txt"), DC_NAMES)
    y0, slope, k = balance(dc)
    if slope <= 0:
        raise MeasureError("out - ref falls as inp - inn rises: the pair is wired the wrong way round")
    ib_bb = dc["i_ibb"][k]
    lo, hi = IB_BAND[0] * IB_BB_DESIGN_A, IB_BAND[1] * IB_BB_DESIGN_A
    if not lo <= ib_bb <= hi:
        raise MeasureError(f"ib_bb is {ib_bb * 1e6:.4g} uA, outside {lo * 1e6:g} to {hi * 1e6:g} uA: "
                           "the baseband was not biased by a running lofter_bias")
    gain = 10 ** (gain_db / 20)
    bb_idd = (dc["i_bb"][k] + dc["i_ibb"][k]) * 1e6
    cmp_idd = (dc["i_cmp"][k] + dc["i_icmp"][k]) * 1e6
    if bb_idd <= 0 or cmp_idd <= 0:
        raise MeasureError("a block's supply current is not positive: the ammeters are wired the wrong way")
    figure("gain_db", gain_db)
    figure("pole_khz", pole / 1e3)
    figure("dc_offset_mv", y0 / gain * 1e3)
    figure("gain_dc_db", 20 * math.log10(slope))
    figure("bb_idd_ua", bb_idd)
    figure("cmp_idd_ua", cmp_idd)
    figure("ib_bb_ua", ib_bb * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_bb_ac: {e}", file=sys.stderr)
        sys.exit(1)
