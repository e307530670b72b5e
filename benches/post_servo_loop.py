"""Figures of the servo loop bench (benches/servo_loop.sp), from servo_loop.txt in the run folder ($SIGNOFF_DIR,
else the current one).

Columns (wrdata, complex): frequency, T (the return ratio of cg_out's level servo in lofter_front, Middlebrook
double injection, negative-feedback convention: positive at DC), and the operating point's cg_out, vdd and pbl
(constant, imaginary part 0).

Prints
  loop_gain_db         20 log10 |T| at the lowest frequency swept
  unity_freq_mhz       the first frequency, rising, at which |T| falls through 1 (log interpolation), in MHz
  phase_margin_deg     180 + the phase of T there (phase unwrapped from the lowest frequency), in degrees
  gain_margin_db       -20 log10 |T| where the phase first reaches -180 degrees past unity gain (log
                       interpolation; not printed when the phase never gets there)

It refuses (exit 1, no figure) a table that is missing or garbled, frequencies that do not rise, a loop gain at
the lowest frequency of 1 or less (no servo: it would pass any margin), a return ratio that is not positive there
(positive feedback), |T| that never falls through 1, and an operating point where the servo does not hold cg_out
between 0.3 V and vdd - 0.2 V.
"""
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

TABLE = "servo_loop.txt"
NAMES = ["t", "cg_out", "vdd", "pbl"]
CG_LOW = 0.3          # V: below this M2 and M1 have left saturation
CG_ROOM = 0.2         # V: cg_out at least this far below vdd, else MPL is off and R_L alone holds it


def unwrap(phases):
    out = [phases[0]]
    for p in phases[1:]:
        d = p - out[-1]
        d -= 2 * math.pi * round(d / (2 * math.pi))
        out.append(out[-1] + d)
    return out


def measure(path=TABLE):
    f, c = read_table(path, NAMES, complex_values=True)
    if f[0] <= 0 or any(f[k] <= f[k - 1] for k in range(1, len(f))):
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    cg, vdd = c["cg_out"][0].real, c["vdd"][0].real
    if not CG_LOW <= cg <= vdd - CG_ROOM:
        raise MeasureError(f"cg_out at the operating point is {cg:.4g} V with vdd {vdd:.4g} V: the servo does "
                           f"not hold it")
    t = c["t"]
    mags = [abs(x) for x in t]
    if mags[0] <= 1:
        raise MeasureError(f"|T| is {mags[0]:.3g} at {f[0]:.3g} Hz: no loop gain to measure a margin on")
    if t[0].real <= 0:
        raise MeasureError(f"T is {t[0]:.3g} at {f[0]:.3g} Hz: not a negative-feedback loop (its return ratio "
                           f"must be positive at low frequency)")
    ph = unwrap([cmath.phase(x) for x in t])
    k = next((i for i in range(1, len(f)) if mags[i - 1] > 1 >= mags[i]), None)
    if k is None:
        raise MeasureError("|T| never falls through 1 over the swept frequencies")
    # interpolate on log |T| against log f
    a = math.log(mags[k - 1]) / (math.log(mags[k - 1]) - math.log(mags[k]))
    fu = math.exp(math.log(f[k - 1]) + a * (math.log(f[k]) - math.log(f[k - 1])))
    pu = ph[k - 1] + a * (ph[k] - ph[k - 1])
    out = {"loop_gain_db": 20 * math.log10(mags[0]), "unity_freq_mhz": fu / 1e6,
           "phase_margin_deg": 180 + math.degrees(pu)}
    j = next((i for i in range(k, len(f)) if ph[i] <= -math.pi), None)
    if j is not None:
        b = (ph[j - 1] + math.pi) / (ph[j - 1] - ph[j])
        out["gain_margin_db"] = -20 * (math.log10(mags[j - 1]) + b * (math.log10(mags[j]) - math.log10(mags[j - 1])))
    return out


def main():
    try:
        got = measure(os.path.join(os.environ.get("SIGNOFF_DIR") or ".", TABLE))
        for name in ("loop_gain_db", "unity_freq_mhz", "phase_margin_deg", "gain_margin_db"):
            if name in got:
                figure(name, got[name])
    except MeasureError as e:
        print(f"post_servo_loop: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
