"""Figures of bench osc, from osc_pairs.txt (the run's mode, codes, frequencies and currents, 'name value') and,
on a nominal run, osc_wave.txt (v(osc_en) at the oscillator's pin, v(clk_osc); the run with stops), both
written by benches/osc.sp.

The deck writes its mode first: 'mode 0' on a corner's nominal run (the whole procedure), 'mode 1' on a
mismatch sample, whose only row reads osc_trim_err_pct, and which runs only the trim at the tester's condition
and the chosen code at the corner. The mode comes from that pair alone; any other value refuses.

Both modes:
osc_mode            0 nominal run, 1 mismatch sample (as the deck wrote it)
osc_code            the code the tester's procedure chose at 1.8 V, 27 C (nearest 800 kHz)
osc_trim_err_pct    that code's frequency at the corner's own supply and temperature against 800 kHz (signed, %)
osc_run_ua          mean supply current over one steady period at the chosen code (uA)
Nominal run only:
osc_untrimmed_pct   the nominal code's (9) frequency at the corner against 800 kHz (signed, %)
osc_f_lo_khz        frequency at code 0 at the corner (kHz)
osc_f_hi_khz        frequency at code 15 at the corner (kHz)
osc_code_slow       slowest code within 800 kHz +-10% at the corner (-1: none)
osc_code_fast       fastest code within 800 kHz +-10% at the corner (-1: none)
osc_first_edge_us   osc_en's first rise at the pin to clk_osc's first rise, both at half the supply (us)
osc_idle_na         mean supply current with osc_en low, the larger of the two idle windows (nA)
osc_runt            1 if the stops misbehave, else 0: a clk_osc high pulse shorter than a quarter of the nominal
                    period (half the nominal high phase, 312.5 ns) anywhere in the run, a rising edge while
                    osc_en is low, a high phase that does not end after osc_en falls, or clk_osc not low at
                    the end
Printed only (both modes): osc_f_trimmed_khz (the chosen code at the corner), osc_f_at_trim_khz (at the
tester's condition).

The deck makes the choices (the tester's procedure runs in its .control); this script checks each against the
frequencies the deck wrote and refuses (exits non-zero) when one does not follow from them, when the measured
frequencies are not monotonic in the code, or when an input that the run's mode needs is missing or garbled:
a nominal run needs every pair and the waveform, a sample run the pairs of both modes.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_pairs, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402

F0 = 800e3
BAND = 0.10
RUNT_S = 0.25 / F0
NCODES = 16
NOMINAL, SAMPLE = 0, 1
# the pairs of both modes, and those only a nominal run writes (the stop run's and the band search's)
SCALARS = ["mode", "osc_code", "vdd", "temp", "i_run"]
NOMINAL_SCALARS = ["nominal_code", "code_slow", "code_fast", "i_idle_pre", "i_idle_off", "t_en_rise",
                   "t_en_fall1", "t_en_rise2", "t_en_fall2"]
TABLE = [f"fc_{k}" for k in range(NCODES)] + [f"ft_{k}" for k in range(NCODES)]


def as_code(value, name, allow_none=False):
    if value != int(value) or not (-1 if allow_none else 0) <= value < NCODES:
        raise MeasureError(f"{name} is {value!r}, not a code")
    return int(value)


def table(pairs, prefix):
    """{code: frequency} of the codes the deck ran under one condition (-1 marks a code not run)."""
    got = {}
    for k in range(NCODES):
        f = pairs[f"{prefix}_{k}"]
        if f == -1:
            continue
        if not 1e4 < f < 1e8:
            raise MeasureError(f"{prefix}_{k} = {f:g} Hz is not a frequency")
        got[k] = f
    codes = sorted(got)
    for a, b in zip(codes, codes[1:]):
        if got[b] <= got[a]:
            raise MeasureError(f"{prefix}: frequency not rising with the code ({a}: {got[a]:g}, {b}: {got[b]:g} Hz)")
    return got


def bracket(freqs, below):
    """(lo, hi): the highest code run with below(f) true and the lowest run with it false; -1 and 16 for none."""
    lo = max((k for k, f in freqs.items() if below(f)), default=-1)
    hi = min((k for k, f in freqs.items() if not below(f)), default=NCODES)
    return lo, hi


def trim_choice(ft):
    lo, hi = bracket(ft, lambda f: f < F0)
    if hi - lo != 1:
        raise MeasureError(f"the runs at the tester's condition do not bracket 800 kHz (codes {lo} and {hi})")
    if lo < 0:
        return hi
    if hi >= NCODES:
        return lo
    return lo if abs(ft[lo] - F0) < abs(ft[hi] - F0) else hi


def band_codes(fc):
    lo, hi = bracket(fc, lambda f: f < (1 - BAND) * F0)
    if hi - lo != 1:
        raise MeasureError(f"the runs at the corner do not bracket 720 kHz (codes {lo} and {hi})")
    slow = hi if hi < NCODES and fc[hi] <= (1 + BAND) * F0 else -1
    lo, hi = bracket(fc, lambda f: f <= (1 + BAND) * F0)
    if hi - lo != 1:
        raise MeasureError(f"the runs at the corner do not bracket 880 kHz (codes {lo} and {hi})")
    fast = lo if lo >= 0 and fc[lo] >= (1 - BAND) * F0 else -1
    return slow, fast


def stops(times, en, clk, vth):
    """(first edge in s, runt flag) from the run with stops."""
    en_up = crossings(times, en, vth, True)
    en_dn = crossings(times, en, vth, False)
    if len(en_up) != 2 or len(en_dn) != 2 or not en_up[0] < en_dn[0] < en_up[1] < en_dn[1]:
        raise MeasureError(f"osc_en at the pin does not rise, fall, rise and fall once each ({len(en_up)} rises, "
                           f"{len(en_dn)} falls)")
    up = crossings(times, clk, vth, True)
    dn = crossings(times, clk, vth, False)
    first = [t for t in up if t > en_up[0]]
    if not first or first[0] > en_dn[0]:
        raise MeasureError("clk_osc does not rise after osc_en's first rise")
    runt = 0
    # every high pulse: a rise and the next fall
    for t in up:
        ends = [d for d in dn if d > t]
        if ends and ends[0] - t < RUNT_S:
            runt = 1
    for k, fall in enumerate(en_dn):
        until = en_up[k + 1] if k + 1 < len(en_up) else times[-1]
        if any(fall < t < until for t in up):
            runt = 1  # a rising edge while osc_en is low: no stop in the low phase
        if value_at(times, clk, fall) > vth:
            if not any(fall < t < until for t in dn):
                runt = 1  # the high phase did not end
    if clk[-1] > vth:
        runt = 1
    return first[0] - en_up[0], runt


def run_mode(value):
    if value not in (NOMINAL, SAMPLE):
        raise MeasureError(f"mode is {value!r}: neither 0 (nominal run) nor 1 (mismatch sample)")
    return int(value)


def measure_trim(pairs):
    """The figures of both modes: the trim at the tester's condition and the chosen code at the corner."""
    mode = run_mode(pairs["mode"])
    code = as_code(pairs["osc_code"], "osc_code")
    vdd = pairs["vdd"]
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"vdd is {vdd:g} V")
    fc = table(pairs, "fc")
    ft = table(pairs, "ft")
    if code not in fc:
        raise MeasureError("the chosen code was not run at the corner")
    if code not in ft:
        raise MeasureError("the chosen code was not run at the tester's condition")
    if trim_choice(ft) != code:
        raise MeasureError(f"the deck chose code {code}, its runs at the tester's condition give {trim_choice(ft)}")
    if pairs["i_run"] <= 0:
        raise MeasureError(f"the running current is {pairs['i_run']:g} A")
    return {
        "osc_mode": mode,
        "osc_code": code,
        "osc_trim_err_pct": (fc[code] / F0 - 1) * 100,
        "osc_run_ua": pairs["i_run"] * 1e6,
        "osc_f_trimmed_khz": fc[code] / 1e3,
        "osc_f_at_trim_khz": ft[code] / 1e3,
    }, fc


def measure(pairs, times, en, clk):
    """Every figure of a nominal run."""
    got, fc = measure_trim(pairs)
    if got["osc_mode"] != NOMINAL:
        raise MeasureError("a mismatch sample's pairs given to the nominal run's measurement")
    nominal = as_code(pairs["nominal_code"], "nominal_code")
    for k, what in ((0, "code 0"), (NCODES - 1, "code 15"), (nominal, "the nominal code")):
        if k not in fc:
            raise MeasureError(f"{what} was not run at the corner")
    slow, fast = band_codes(fc)
    for name, mine in (("code_slow", slow), ("code_fast", fast)):
        if as_code(pairs[name], name, allow_none=True) != mine:
            raise MeasureError(f"the deck gives {name} {pairs[name]:g}, its runs at the corner give {mine}")
    first, runt = stops(times, en, clk, pairs["vdd"] / 2)
    got.update({
        "osc_untrimmed_pct": (fc[nominal] / F0 - 1) * 100,
        "osc_f_lo_khz": fc[0] / 1e3,
        "osc_f_hi_khz": fc[NCODES - 1] / 1e3,
        "osc_code_slow": slow,
        "osc_code_fast": fast,
        "osc_first_edge_us": first * 1e6,
        "osc_idle_na": max(pairs["i_idle_pre"], pairs["i_idle_off"]) * 1e9,
        "osc_runt": runt,
    })
    return got


FORMATS = {"osc_mode": "{:d}", "osc_code": "{:d}", "osc_code_slow": "{:d}", "osc_code_fast": "{:d}",
           "osc_runt": "{:d}", "osc_trim_err_pct": "{:.3f}", "osc_untrimmed_pct": "{:.3f}", "osc_f_lo_khz": "{:.2f}",
           "osc_f_hi_khz": "{:.2f}", "osc_first_edge_us": "{:.4f}", "osc_run_ua": "{:.4f}",
           "osc_idle_na": "{:.3f}", "osc_f_trimmed_khz": "{:.2f}", "osc_f_at_trim_khz": "{:.2f}"}


SAMPLE_FIGURES = ["osc_mode", "osc_code", "osc_trim_err_pct", "osc_run_ua", "osc_f_trimmed_khz",
                  "osc_f_at_trim_khz"]


def main(folder="."):
    path = os.path.join(folder, "osc_pairs.txt")
    mode = run_mode(read_pairs(path, ["mode"])["mode"])
    if mode == NOMINAL:
        pairs = read_pairs(path, SCALARS + NOMINAL_SCALARS + TABLE)
        times, c = read_table(os.path.join(folder, "osc_wave.txt"), ["en", "clk"])
        got = measure(pairs, times, c["en"], c["clk"])
        names = list(FORMATS)
        print("# nominal run: the whole procedure")
    else:
        got, _ = measure_trim(read_pairs(path, SCALARS + TABLE))
        names = SAMPLE_FIGURES
        print("# mismatch sample: the trim at 1.8 V, 27 C and the chosen code at the corner only")
    for name in names:
        figure(name, got[name], FORMATS[name])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_osc: {e}", file=sys.stderr)
        sys.exit(1)
