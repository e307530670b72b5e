"""lna_ac figures: the common-gate stage's f_-3dB from .ac, and its zero-value time-constant estimate.

Zero-value time constants ("Frequency response", chapter 4 of an analog CMOS course): every capacitor sees
the resistance at its node with the others open; f_-3dB is about 1 / (2 pi sum(tau)). With both gates at AC
ground the cascoded common-gate stage has three nodes, each a capacitor to AC ground:
  rf_in : C = Css1 + Cbs1 + wires + pad,             R = R_s || 1 / (gm1 + gmb1)
  n1    : C = Cbd1 + Cgd1 + Css2 + Cbs2 + wire,       R = 1 / (gm2 + gmb2)       (r_o1 much larger)
  cg_out: C = Cbd2 + Cgd2 + wires + C_c in series with the detector gate (Cgg3 + wire),
          R = R_L = (vdd - v(cg_out)) / I_D2                                       (cascode output much larger)
f_-3dB from .ac: where |v(cg_out) / i_in| first falls to 1/sqrt(2) of its value at 20 MHz (the midband: the
coupling capacitors and the 1 mH return are transparent there, the stage's poles still far).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_pairs, read_table  # noqa: E402

NAMES = ["gm1", "gmb1", "css1", "cbs1", "cbd1", "cgd1", "gm2", "gmb2", "id2", "css2", "cbs2", "cbd2", "cgd2",
         "cgg3", "cc", "vrl", "cw_rf", "cw_n1", "cw_cg", "cw_g3", "rs"]
F_MID = 20e6


def zvtc(p):
    """Return [(node, C, R, tau)] and f in Hz from the operating-point values p."""
    for k in ("gm1", "gm2", "id2", "rs", "cc"):
        if p[k] <= 0:
            raise MeasureError(f"{k} = {p[k]} is not positive")
    c = {k: abs(p[k]) for k in p}
    r_rf = 1.0 / (1.0 / p["rs"] + p["gm1"] + p["gmb1"])
    c_rf = c["css1"] + c["cbs1"] + c["cw_rf"]
    r_n1 = 1.0 / (p["gm2"] + p["gmb2"])
    c_n1 = c["cbd1"] + c["cgd1"] + c["css2"] + c["cbs2"] + c["cw_n1"]
    c_gate = c["cgg3"] + c["cw_g3"]
    c_cg = c["cbd2"] + c["cgd2"] + c["cw_cg"] + c["cc"] * c_gate / (c["cc"] + c_gate)
    r_cg = p["vrl"] / p["id2"]
    rows = [("rf_in", c_rf, r_rf), ("n1", c_n1, r_n1), ("cg_out", c_cg, r_cg)]
    rows = [(n, cap, res, cap * res) for n, cap, res in rows]
    total = sum(t for *_, t in rows)
    return rows, 1.0 / (2 * math.pi * total)


def f3db(freq, z):
    """First frequency above F_MID where |z| falls below |z(F_MID)| / sqrt(2), interpolated in log f."""
    mag = [abs(v) for v in z]
    if not freq[0] <= F_MID <= freq[-1]:
        raise MeasureError("the sweep does not include the 20 MHz midband")
    i = next(k for k in range(len(freq)) if freq[k] >= F_MID)
    if freq[i] == F_MID or i == 0:
        mid = mag[i]
    else:
        a = (math.log(F_MID) - math.log(freq[i - 1])) / (math.log(freq[i]) - math.log(freq[i - 1]))
        mid = mag[i - 1] + a * (mag[i] - mag[i - 1])
    if mid <= 0:
        raise MeasureError("no midband gain")
    lim = mid / math.sqrt(2)
    for k in range(i, len(freq) - 1):
        if mag[k] >= lim > mag[k + 1]:
            a = (mag[k] - lim) / (mag[k] - mag[k + 1])
            return math.exp(math.log(freq[k]) + a * (math.log(freq[k + 1]) - math.log(freq[k]))), mid
    raise MeasureError("the gain never falls 3 dB within the sweep")


def main(folder="."):
    p = read_pairs(os.path.join(folder, "zvtc.txt"), NAMES)
    freq, cols = read_table(os.path.join(folder, "ac.txt"), ["z"], complex_values=True)
    rows, f_est = zvtc(p)
    f_ac, mid = f3db(freq, cols["z"])
    for node, cap, res, tau in rows:
        print(f"# zvtc {node}: C = {cap * 1e15:.1f} fF, R = {res:.0f} ohm, tau = {tau * 1e12:.1f} ps")
    figure("tau_rf_ps", rows[0][3] * 1e12)
    figure("tau_n1_ps", rows[1][3] * 1e12)
    figure("tau_cg_ps", rows[2][3] * 1e12)
    figure("zvtc_mhz", f_est / 1e6)
    figure("f3db_mhz", f_ac / 1e6)
    figure("zt_mid_ohm", mid)
    figure("zvtc_error_pct", abs(f_est - f_ac) / f_ac * 100)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_lna_ac: {e}", file=sys.stderr)
        sys.exit(1)
