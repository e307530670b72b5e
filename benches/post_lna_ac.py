"""lna_ac figures: the common-gate stage's f_-3dB from .ac, and its zero-value time-constant estimate.

Zero-value time constants ("Frequency response", chapter 4 of an analog CMOS course): every capacitor sees
the resistance at its node with the others open; f_-3dB is about 1 / (2 pi sum(tau)). With both gates at AC
ground the cascoded common-gate stage has three nodes, each a capacitor to AC ground (no Miller term):
  rf_in : Css1 + Cbs1 + wires + pad,            against R_s || 1 / (gm1 + gmb1)
  n1    : Cbd1 + Cgd1 + Css2 + Cbs2 + wire,      against the cascode's input resistance with its load
  cg_out: the load's drains, wires, C_c in series with the detector's gate side, against R_L || the PMOS load
Each node's R and C come from its driving-point admittance Y = I / V (benches/lna_ac.sp injects 1 A of AC
current at one node a run), so the estimate needs no device names and runs on the extracted core:
R = 1 / Re(Y) at F_R = 20 MHz with every node free (the capacitors open against the resistances, as the method
asks; the cascode's input resistance at n1 then includes its load, as it should; 20 MHz lies about seven times
above the unity gain of the servo that holds cg_out's DC level (1.2 to 2.8 MHz, bench servo_loop), whose loop
still moved R at cg_out at 2 MHz, where R was first read: the estimate then read 30 to 39% low against .ac), and
C = Im(Y) / (2 pi F_C) at
F_C = 200 MHz with the other two nodes held at AC ground (the node's own capacitance). At rf_in the board's
1 mH return coil is taken out of Y first.
f_-3dB from .ac: where |v(cg_out) / i_in| first falls to 1/sqrt(2) of its value at 20 MHz (the midband: the
coupling capacitors and the 1 mH return are transparent there, the stage's poles still far).
Exits non-zero, printing no figure, on a missing or garbled table, a node whose C or R is not positive, or a
sweep that misses F_R, F_C or the midband, or never falls 3 dB.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_pairs, read_table  # noqa: E402

F_MID = 20e6
F_R = 20e6
F_C = 200e6


def value_at(freq, vals, f0):
    """The complex value at f0, interpolated linearly in log f; f0 must lie inside the sweep."""
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"the sweep does not include {f0 / 1e6:g} MHz")
    for k in range(len(freq) - 1):
        if freq[k] <= f0 <= freq[k + 1]:
            if freq[k + 1] == freq[k]:
                return vals[k]
            a = (math.log(f0) - math.log(freq[k])) / (math.log(freq[k + 1]) - math.log(freq[k]))
            return vals[k] + a * (vals[k + 1] - vals[k])
    return vals[-1]


def admittance(v, f0, lret=None):
    """Y of a node from its voltage v for 1 A injected at f0; lret: a shunt coil to take out."""
    if v == 0:
        raise MeasureError("zero node voltage: no admittance")
    y = 1 / v
    if lret is not None:
        y -= 1 / complex(0, 2 * math.pi * f0 * lret)
    return y


def node_r(v, f0, lret=None):
    """R = 1 / Re(Y) at f0."""
    y = admittance(v, f0, lret)
    if y.real <= 0:
        raise MeasureError(f"node conductance {y.real:.4g} S is not positive")
    return 1 / y.real


def node_c(v, f0, lret=None):
    """C = Im(Y) / (2 pi f0)."""
    y = admittance(v, f0, lret)
    if y.imag <= 0:
        raise MeasureError(f"node susceptance {y.imag:.4g} S is not capacitive")
    return y.imag / (2 * math.pi * f0)


def zvtc(nodes):
    """nodes: [(name, C, R)] -> ([(name, C, R, tau)], f in Hz)."""
    rows = [(n, c, r, c * r) for n, c, r in nodes]
    total = sum(t for *_, t in rows)
    return rows, 1.0 / (2 * math.pi * total)


def f3db(freq, z):
    """First frequency above F_MID where |z| falls below |z(F_MID)| / sqrt(2), interpolated in log f."""
    mag = [abs(v) for v in z]
    mid = abs(value_at(freq, z, F_MID))
    if mid <= 0:
        raise MeasureError("no midband gain")
    i = next(k for k in range(len(freq)) if freq[k] >= F_MID)
    lim = mid / math.sqrt(2)
    for k in range(i, len(freq) - 1):
        if mag[k] >= lim > mag[k + 1]:
            a = (mag[k] - lim) / (mag[k] - mag[k + 1])
            return math.exp(math.log(freq[k]) + a * (math.log(freq[k + 1]) - math.log(freq[k]))), mid
    raise MeasureError("the gain never falls 3 dB within the sweep")


def main(folder="."):
    lret = read_pairs(os.path.join(folder, "board.txt"), ["lret"])["lret"]
    if lret <= 0:
        raise MeasureError(f"lret = {lret} is not positive")
    freq, ac = read_table(os.path.join(folder, "ac.txt"), ["z", "vrf"], complex_values=True)
    t = {}
    for name in ("rn1", "rcg", "crf", "cn1", "ccg"):
        t[name] = read_table(os.path.join(folder, name + ".txt"), ["v"], complex_values=True)

    def at(name, f0):
        fr, c = t[name]
        return value_at(fr, c["v"], f0)

    nodes = [("rf_in", node_c(at("crf", F_C), F_C, lret), node_r(value_at(freq, ac["vrf"], F_R), F_R, lret)),
             ("n1", node_c(at("cn1", F_C), F_C), node_r(at("rn1", F_R), F_R)),
             ("cg_out", node_c(at("ccg", F_C), F_C), node_r(at("rcg", F_R), F_R))]
    rows, f_est = zvtc(nodes)
    f_ac, mid = f3db(freq, ac["z"])
    for node, cap, res, tau in rows:
        print(f"# zvtc {node}: C = {cap * 1e15:.1f} fF, R = {res:.0f} ohm, tau = {tau * 1e12:.1f} ps")
    figure("tau_rf_ps", rows[0][3] * 1e12)
    figure("tau_n1_ps", rows[1][3] * 1e12)
    figure("tau_cg_ps", rows[2][3] * 1e12)
    figure("c_cg_ff", rows[2][1] * 1e15)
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
