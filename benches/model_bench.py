"""Model bench (signoff bench "model"): the real-number model's parameters from block runs at the bench's
corner, the model's wake threshold against the transistors', and the model's bit errors with noise.

signoff runs it once for its corner (tt) with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's models at the corner,
.temp, .param vdd), SIGNOFF_NETLIST (the cells, lofter_front extracted) and SIGNOFF_TEMP set. Each deck below is
run by ngspice in batch behind that header and netlist (one thread each); no result of another bench is read.

1. Block runs, side by side:
   benches/model_front.sp  the receiver with steady carrier levels LEVELS_DBM after an idle: X0 (det_out -
                           rep_out with no carrier), and at each level the gate swing a at g3 (its carrier
                           component) and the detector's output change dv. G = a / V_p, V_p = sqrt(2 R0 P). The
                           detector law is fitted both ways, K of dv = K a^2 and the slope factor n of dv =
                           U_T ln I0(a / (n U_T)), and the form with the lower rms error is kept.
   benches/bb_ac.sp        the baseband with its comparator load (the bb_ac bench's deck): A and VOS, the tangent
                           of out - ref against the pair's input at the comparator's rising trip (DC sweep over
                           +-25 mV); FP, the .ac pole; VOUT_HI and VOUT_LO, out - ref at the sweep's ends; the
                           output noise density of .noise, referred to the input as a white density EN_NOISE that
                           gives the same output power through the one pole: EN = v_rms / (A sqrt(pi FP / 2)).
                           This is an estimate: 1/f noise is folded into a white equivalent over 1 kHz to 10 MHz.
   benches/cmp_hyst.sp     the comparator on the baseband (the cmp_hyst bench's deck): TRIP_UP and TRIP_DN,
                           out - ref at its rising and falling wake edges (benches/post_cmp_hyst.py).
2. The model (model/lofter_rx_model.sv, through model/lofter_rx_model_tb.sv in Icarus) with those parameters:
   model_static_threshold_dbm  on a slow ramp (STATIC_DB_PER_US) from well below: the level at wake's first edge.
3. benches/model_rx.sp, beside the block runs: the receiver on a ramp of RAMP_DB_PER_US, stopped at wake's first
   rising edge: rx_threshold_dbm. The deck's controller starts the ramp RAMP_BELOW_DB under a guess from the
   run's own idle X (GUESS_DBM, GUESS_X_MV); the ramp's start is read back from the table, and the model runs
   on the same ramp: model_threshold_dbm. threshold_error_db = |model_threshold_dbm - rx_threshold_dbm| (row
   model_threshold). Where the transistors' wake never rises over the ramp's span, those three figures are left
   out with a comment line (row model_threshold then has no value, which fails it), and the rest is printed.
4. The model with noise EN_NOISE (seed 1): NBITS bits of a fixed pattern at -43 dBm, wake sampled 8 us into
   each bit: bit_errors (row model_ber, a stretch). Beside it, wake's rising edges over the bits, which the
   sample once a bit cannot see and the test counter counts: wake_edges in total, sent_rises (the pattern's
   own rising edges, what wake_edges is with no error) and edges_per_bit_max (the most within one bit).
5. The model with the correlator (model/lofter_pre_model_tb.sv: the model's wake into rtl/lofter_corr.sv, three
   correlators of the product word on oscillator models at TRIM_SLOW, 0 and TRIM_FAST from 800 kHz, each record
   into all three; wake_clr raised after each rise of wake_valid), with the bit run's noise, two Icarus runs at
   a time beside the bit run:
   - NSIG signatures (lead-in 1010 and the sync word) at P_SIG_DBM, step SIG_DT: sig_detected (the fewest that
     one clock's correlator detected; row model_sig_detect_all, a stretch), sig_missed, sig_extra (every other
     rise of wake_valid on any clock; row model_sig_extra), sig_detected_{slow,nom,fast}, sig_interval_err_us
     (the largest distance of a wake interval of up to 3.5 chips from its chip multiple, known to within
     SIG_DT) and sig_glitches (intervals under half a chip). A signature that starts with an oscillator still
     running fails the bench (the idle after each is too short).
   - random OOK, OOK_BURSTS bursts of OOK_BURST_CHIPS chips, and Manchester, MAN_PACKETS packets of
     MAN_PACKET_CHIPS chips, at P_TRAFFIC_DBM, step TRAFFIC_DT: {ook,man}_chips (chip positions), {ook,man}_hours
     (positions over the 3.6e7 of an hour of a channel at 10% occupancy; the correlator times out in the gaps
     as in any idle), {ook,man}_false_alarms (the most rises of wake_valid on one clock; rows
     model_false_alarms_ook and model_false_alarms_manchester); for OOK also ook_expected (2^-27 a position,
     the design's rate) and ook_bound (the count that rate exceeds with probability FA_TAIL at most).
   - the rate check: a fourth correlator with the word's last SHORT_LEN chips on the OOK record (nominal
     clock): rate_check_chips (SHORT_LEN), rate_check_windows (places where the chips hold it and a level change
     after it), rate_check_matches (its rises), rate_check_expected_formula (2^-(N+1) a position),
     rate_check_expected (that times capture_fraction, the share of places where the correlator holds a
     reference at the word's start), rate_check_z_formula and rate_check_z (the count against each as a
     Poisson z-score; row model_rate_check).

Every figure comes from the model except rx_threshold_dbm (the transistors: lofter_front extracted, the rest on
schematics) and the block parameters. It exits non-zero and prints no figure when a run fails, a table is
missing or garbled, or a measurement cannot be made.

    python3 benches/model_bench.py      (under signoff: signoff sim signoff/lofter.toml model --corner tt)
"""
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402
from post_bb_ac import gain_and_pole, transfer  # noqa: E402
import post_cmp_hyst  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(BENCHES, ".."))
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

R0 = 50.0
FC = 433.92e6
K_B, Q_E = 1.380649e-23, 1.602176634e-19

# The front run: off to IDLE_END, then each level for LEVEL_T; each is read over its last READ_T.
LEVELS_DBM = (-47.0, -44.0, -41.0)
IDLE_END = 20e-6
IDLE_READ = 1e-6
LEVEL_T = 1.2e-6
READ_T = 0.5e-6
G_SPREAD = 0.05          # G from each level within 5% of their mean, or the front is not linear to the gate
VDD_MIN = 1.0            # the supply at the run's end, V

# The ramps: the model's static threshold, and the one the transistors and the model share.
STATIC_DB_PER_US = 0.01
STATIC_BELOW_DB = 3.0
RAMP_T0 = 20e-6
RAMP_DB_PER_US = 0.5
RAMP_BELOW_DB = 1.5
RAMP_SETTLE_US = 1.5     # an edge sooner than this after the ramp's start: it started at or above the threshold
# The ramp's place (model_rx.sp's controller): the model's static threshold at tt (-44.40 dBm) with the X0 of
# that run (9.569 mV), moved by 10 log10(X / 9.569 mV) for the run's own idle X. Only the ramp's start comes
# from it; a guess more than RAMP_BELOW_DB high fails the bench, one more than RAMP_SPAN_DB - RAMP_BELOW_DB low
# leaves the comparison's figures out (item 3 above).
GUESS_DBM = -44.40
GUESS_X_MV = 9.569
RAMP_SPAN_DB = 5.0       # the run ends RAMP_SPAN_DB / RAMP_DB_PER_US after the ramp starts

# The bit run.
NBITS = 1000
P_BIT_DBM = -43.0
SEED = 1

NOISE_BAND = (1e3, 10e6)


# -- decks ------------------------------------------------------------------------------------------------
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def compose(text, deck_dir, header, netlist, subs=None):
    """The deck as run: its title, a one-thread setting, signoff's header and netlist, then its body with each
    relative .include made absolute (from deck_dir) and each token of subs replaced (each must be present)."""
    lines = text.split("\n")
    if len(lines) < 2 or not lines[0].strip():
        raise MeasureError("the deck has no title line")
    body = []
    for line in lines[1:]:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(2)):
            line = m.group(1) + os.path.normpath(os.path.join(deck_dir, m.group(2)))
        body.append(line)
    out = "\n".join(body)
    for token, value in (subs or {}).items():
        if token not in out:
            raise MeasureError(f"the deck has no {token} to set")
        out = out.replace(token, value)
    return "\n".join([lines[0], ".control", "set num_threads=1", ".endc",
                      f".include {header}", f".include {netlist}", out])


def run_decks(folder, runs):
    """Run [(name, deck text, [tables])] side by side, one ngspice each; raise on the first failure."""
    started = [(name, tables) + ngrun.start(folder, name, deck) for name, deck, tables in runs]
    errors = []
    for name, tables, proc, log in started:
        try:
            ngrun.finish(folder, name, proc, log, tables)
        except MeasureError as e:
            errors.append(str(e))
    if errors:
        raise MeasureError("; ".join(errors))


# -- measurements -----------------------------------------------------------------------------------------
def window(t, v, t0, t1):
    """Samples of v over [t0, t1], with the ends interpolated: (times, values)."""
    tol = 1e-4 * (t1 - t0)     # the solver's last point may fall a hair short of the stop time
    if t0 < t[0] <= t0 + tol:
        t0 = t[0]
    if t1 - tol <= t[-1] < t1:
        t1 = t[-1]
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"the window {t0:g} to {t1:g} s is not inside the table ({t[0]:g} to {t[-1]:g} s)")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not rise")

    def at(x):
        for k in range(1, len(t)):
            if t[k] >= x:
                if t[k] == t[k - 1]:
                    return v[k]
                return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
        return v[-1]

    ts = [t0] + [x for x in t if t0 < x < t1] + [t1]
    vs = [at(t0)] + [y for x, y in zip(t, v) if t0 < x < t1] + [at(t1)]
    return ts, vs


def time_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoids on the solver's own, uneven time points)."""
    ts, vs = window(t, v, t0, t1)
    area = sum((ts[k] - ts[k - 1]) * (vs[k] + vs[k - 1]) / 2 for k in range(1, len(ts)))
    return area / (t1 - t0)


def tone_amplitude(t, v, f, t0, t1):
    """Amplitude of v's component at f over [t0, t1] (a whole number of periods ending at t1), trapezoids."""
    periods = math.floor((t1 - t0) * f)
    if periods < 10:
        raise MeasureError(f"fewer than 10 periods of {f:g} Hz in the window")
    t0 = t1 - periods / f
    ts, vs = window(t, v, t0, t1)
    w = 2 * math.pi * f
    acc = 0j
    for k in range(1, len(ts)):
        a = vs[k - 1] * cmath.exp(-1j * w * ts[k - 1])
        b = vs[k] * cmath.exp(-1j * w * ts[k])
        acc += (ts[k] - ts[k - 1]) * (a + b) / 2
    return 2 * abs(acc) / (t1 - t0)


def peak_port_voltage(p_dbm):
    """V_p = sqrt(2 R0 P): the peak voltage of the available power P into R0."""
    return math.sqrt(2 * R0 * 1e-3 * 10 ** (p_dbm / 10))


def ln_i0(x):
    term, total, k = 1.0, 1.0, 1
    while term > 1e-15 * total and k < 400:
        term *= (x / 2) ** 2 / (k * k)
        total += term
        k += 1
    return math.log(total)


def fit_square(a, dv):
    """K of dv = K a^2 by least squares, and the rms error (V)."""
    den = sum(x ** 4 for x in a)
    if den <= 0:
        raise MeasureError("no gate swing to fit")
    k = sum(x * x * y for x, y in zip(a, dv)) / den
    return k, math.sqrt(sum((k * x * x - y) ** 2 for x, y in zip(a, dv)) / len(a))


def fit_lni0(a, dv, ut, lo=0.8, hi=4.0):
    """Slope factor n of dv = U_T ln I0(a / (n U_T)) by least squares (golden section on [lo, hi]), and the
    rms error (V). A best n at either end of the interval is no fit."""
    def err(n):
        return math.sqrt(sum((ut * ln_i0(x / (n * ut)) - y) ** 2 for x, y in zip(a, dv)) / len(a))
    g = (math.sqrt(5) - 1) / 2
    x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
    a_, b_ = lo, hi
    for _ in range(80):
        if err(x1) < err(x2):
            b_, x2 = x2, x1
            x1 = b_ - g * (b_ - a_)
        else:
            a_, x1 = x1, x2
            x2 = a_ + g * (b_ - a_)
    n = (a_ + b_) / 2
    if n - lo < 1e-3 or hi - n < 1e-3:
        raise MeasureError(f"the ln I0 fit runs to the end of its range (n = {n:.4g})")
    return n, err(n)


def front_figures(t, cols, levels=LEVELS_DBM, idle_end=IDLE_END, level_t=LEVEL_T, read_t=READ_T):
    """{x0, levels: [(p_dbm, a, dv)], g} from the front run's table (vdd, pdb, dd, g3)."""
    if cols["vdd"][-1] < VDD_MIN:
        raise MeasureError(f"the supply is {cols['vdd'][-1]:.3g} V at the run's end")
    x0 = time_mean(t, cols["dd"], idle_end - IDLE_READ, idle_end)
    rows = []
    for k, p in enumerate(levels):
        t1 = idle_end + (k + 1) * level_t
        t0 = t1 - read_t
        pdb = time_mean(t, cols["pdb"], t0, t1)
        if abs(pdb - p) > 0.01:
            raise MeasureError(f"level {k}: the table's pdb is {pdb:.4g} dBm where {p:g} was set")
        a = tone_amplitude(t, cols["g3"], FC, t0, t1)
        dv = time_mean(t, cols["dd"], t0, t1) - x0
        if a <= 0 or dv <= 0:
            raise MeasureError(f"level {p:g} dBm: gate swing {a:.3g} V, detector change {dv:.3g} V")
        rows.append((p, a, dv))
    gs = [a / peak_port_voltage(p) for p, a, _ in rows]
    g = sum(gs) / len(gs)
    if max(abs(x - g) for x in gs) > G_SPREAD * g:
        raise MeasureError("G differs between levels by more than "
                           f"{G_SPREAD:.0%}: " + ", ".join(f"{x:.4g}" for x in gs))
    return {"x0": x0, "levels": rows, "g": g}


def detector_law(rows, ut):
    """The detector's fitted law: {det_lni0, k, n, rms} (the form with the lower rms error)."""
    a = [r[1] for r in rows]
    dv = [r[2] for r in rows]
    k, rms_sq = fit_square(a, dv)
    n, rms_ln = fit_lni0(a, dv, ut)
    if rms_ln <= rms_sq:
        return {"det_lni0": 1, "k": k, "n": n, "rms": rms_ln, "rms_other": rms_sq}
    return {"det_lni0": 0, "k": k, "n": n, "rms": rms_sq, "rms_other": rms_ln}


def crossing(x, y, level, rising=True):
    """x at y's first crossing of level (rising or falling), interpolated."""
    for k in range(1, len(y)):
        if (rising and y[k - 1] < level <= y[k]) or (not rising and y[k - 1] > level >= y[k]):
            return x[k - 1] + (x[k] - x[k - 1]) * (level - y[k - 1]) / (y[k] - y[k - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def bb_static(cols, trip_up):
    """{a, vos, hi, lo} from the wide DC sweep (inp, inn, out, ref): the tangent of out - ref against inp - inn
    where out - ref meets the comparator's rising trip, and the output's limits at the sweep's ends."""
    x = [p - n for p, n in zip(cols["inp"], cols["inn"])]
    y = [o - r for o, r in zip(cols["out"], cols["ref"])]
    if any(b <= a for a, b in zip(x, x[1:])):
        raise MeasureError("the wide sweep's differential input does not rise")
    if not (y[0] < trip_up < y[-1]):
        raise MeasureError(f"out - ref ({y[0]:.3g} to {y[-1]:.3g} V) does not pass the trip {trip_up:.3g} V")
    xt = crossing(x, y, trip_up)
    k = next(i for i in range(1, len(x)) if x[i] >= xt)
    j0, j1 = max(0, k - 2), min(len(x) - 1, k + 1)
    slope = (y[j1] - y[j0]) / (x[j1] - x[j0])
    if slope <= 0:
        raise MeasureError("out - ref falls as the input rises")
    return {"a": slope, "vos": trip_up - slope * xt, "hi": max(y), "lo": min(y)}


def noise_rms(freq, dens, band=NOISE_BAND):
    """rms of a noise density (V/sqrt(Hz)) over the band, trapezoids on the power density."""
    pts = [(f, d) for f, d in zip(freq, dens) if band[0] <= f <= band[1]]
    if len(pts) < 10:
        raise MeasureError("fewer than 10 noise points in the band")
    if any(d < 0 for _, d in pts):
        raise MeasureError("a negative noise density")
    power = sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] ** 2 + pts[k - 1][1] ** 2) / 2 for k in range(1, len(pts)))
    return math.sqrt(power)


def input_noise_density(v_rms, gain, fp):
    """The white input density that gives v_rms at the output through gain and one pole fp:
    v_rms^2 = (EN A)^2 pi fp / 2."""
    if gain <= 0 or fp <= 0:
        raise MeasureError("no gain or pole to refer the noise with")
    return v_rms / (gain * math.sqrt(math.pi * fp / 2))


def ramp_start(t, pdb, t0, db_per_us):
    """The ramp's level at t0 (dBm), from the table's first point after t0; the ramp must rise at db_per_us."""
    pts = [(ti, p) for ti, p in zip(t, pdb) if ti > t0 + 0.05e-6]
    if len(pts) < 2:
        raise MeasureError("the table ends before the ramp")
    (ta, pa), (tb, pb) = pts[0], pts[-1]
    if tb - ta > 0.1e-6:
        slope = (pb - pa) / ((tb - ta) * 1e6)
        if abs(slope - db_per_us) > 0.01 * db_per_us:
            raise MeasureError(f"the ramp rises at {slope:.4g} dB/us, not {db_per_us:g}")
    return pa - db_per_us * (ta - t0) * 1e6


def never_wakes(t, cols, t0):
    """True when wake stays under half the final supply from t0 to the run's end: the transistors' threshold lies
    above the ramp's span (the run ends RAMP_SPAN_DB above its start)."""
    half = cols["vdd"][-1] / 2
    after = [w for ti, w in zip(t, cols["wake"]) if ti > t0]
    if not after:
        raise MeasureError("the table ends before the ramp")
    return max(after) <= half


def ramp_threshold(t, cols, t0, settle=RAMP_SETTLE_US * 1e-6):
    """pdb (dBm) at wake's first rising edge (half the final supply) after t0, with wake low before t0 and the
    edge at least settle after t0 (else the ramp started at or above the threshold)."""
    half = cols["vdd"][-1] / 2
    if cols["vdd"][-1] < VDD_MIN:
        raise MeasureError(f"the supply is {cols['vdd'][-1]:.3g} V at the run's end")
    for ti, w in zip(t, cols["wake"]):
        if 12e-6 < ti <= t0 and w > half:
            raise MeasureError(f"wake is high at {ti * 1e6:.3g} us, before the ramp")
    k0 = next((i for i, ti in enumerate(t) if ti > t0), None)
    if k0 is None:
        raise MeasureError("the table ends before the ramp")
    te = crossing(t[k0:], cols["wake"][k0:], half)
    if te < t0 + settle:
        raise MeasureError(f"wake rises {(te - t0) * 1e6:.2f} us into the ramp: it started at or above the threshold")
    ke = next(i for i in range(k0, len(t)) if t[i] >= te)
    return cols["pdb"][ke - 1] + (cols["pdb"][ke] - cols["pdb"][ke - 1]) * (te - t[ke - 1]) / (t[ke] - t[ke - 1])


# -- the model in Icarus ----------------------------------------------------------------------------------
MODEL_SOURCES = ["model/lofter_rx_model_tb.sv", "model/lofter_rx_model.sv"]
MODEL_FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
MODEL_FINISH = re.compile(r"^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]*[munpf]?s\)$")


def parse_model_log(text, top="lofter_rx_model_tb"):
    """{figure: float} of one model run of the bench top; the run must reach its end line, and every line must
    parse."""
    got, ended = {}, False
    for k, line in enumerate(text.split("\n"), 1):
        if not line.strip() or MODEL_FINISH.match(line):
            continue
        if line.startswith("#"):
            if line.strip() == f"# {top}: end":
                ended = True
            elif line.strip() == "# no wake edge":
                raise MeasureError("the model's wake did not rise on the ramp")
            continue
        m = MODEL_FIGURE.match(line.strip())
        if not m:
            raise MeasureError(f"model run, line {k}: not a figure: {line[:80]!r}")
        if m.group(1) in got:
            raise MeasureError(f"model run: {m.group(1)} printed twice")
        got[m.group(1)] = float(m.group(2))
    if not ended:
        raise MeasureError("the model run did not reach its end")
    return got


def run_model(folder, name, params, top="lofter_rx_model_tb", sources=MODEL_SOURCES):
    vvp = os.path.abspath(os.path.join(folder, name + ".vvp"))
    cmd = [IVERILOG, "-g2012", "-Wall", "-s", top, "-o", vvp]
    for key, value in params.items():
        cmd += ["-P", f"{top}.{key}={value!r}" if isinstance(value, float) else f"{top}.{key}={value}"]
    cmd += [os.path.join(ROOT, s) for s in sources]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode != 0 or (done.stdout + done.stderr).strip():
            raise MeasureError(f"{name}: iverilog failed or warned:\n{done.stdout}{done.stderr}")
        run = subprocess.run([VVP, "-n", vvp], capture_output=True, text=True, cwd=folder)
    except OSError as e:
        raise MeasureError(f"cannot run Icarus: {e.strerror}") from e
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise MeasureError(f"{name}: vvp failed (exit {run.returncode}): {run.stderr.strip()[:200]}")
    try:
        return parse_model_log(run.stdout, top)
    except MeasureError as e:
        raise MeasureError(f"{name}: {e}") from e


BIT_FIGURES = ("bits", "ones", "bit_errors", "wake_edges", "sent_rises", "edges_per_bit_max")


def check_bits(bits, nbits=NBITS):
    """The bit run's figures must all be there and agree: NBITS bits, a whole count of each, no more rising
    edges sent than ones, and no more edges in one bit than in the run."""
    missing = [k for k in BIT_FIGURES if k not in bits]
    if missing:
        raise MeasureError("the bit run printed no " + ", ".join(missing))
    if any(bits[k] != int(bits[k]) or bits[k] < 0 for k in BIT_FIGURES):
        raise MeasureError("the bit run printed a count that is not a whole number")
    if bits["bits"] != nbits:
        raise MeasureError(f"the bit run sent {bits['bits']:g} bits, not {nbits}")
    if not 0 < bits["sent_rises"] <= bits["ones"] <= nbits:
        raise MeasureError("the bit run's pattern counts disagree (ones, sent_rises)")
    if bits["edges_per_bit_max"] > bits["wake_edges"]:
        raise MeasureError("the bit run counted more edges in one bit than in all")


def model_params(front, law, bb, trips, ut, en_noise):
    return {"G": front["g"], "DET_LNI0": law["det_lni0"], "K": law["k"], "N_SLOPE": law["n"], "UT": ut,
            "X0": front["x0"], "A": bb["a"], "FP": bb["fp"], "VOS": bb["vos"], "VOUT_HI": bb["hi"],
            "VOUT_LO": bb["lo"], "TRIP_UP": trips["trip_up"], "TRIP_DN": trips["trip_dn"],
            "EN_NOISE": en_noise, "SEED": SEED}


# -- the model with the correlator ------------------------------------------------------------------------
PRE_TOP = "lofter_pre_model_tb"
PRE_SOURCES = ["model/lofter_pre_model_tb.sv", "model/lofter_rx_model.sv", "model/lofter_osc_model.sv",
               "rtl/lofter_corr.sv", "rtl/lofter_sync2.sv"]
W_PRODUCT = "11100011010010110110011011"   # the sync word, first chip first (lofter_corr's default)
MAX_RUN = 3              # the longest run the classes take; a longer one times out (at the nominal clock)
TRIM_SLOW, TRIM_FAST = -0.10, 0.10
CLOCKS = ("slow", "nom", "fast")
ICARUS_JOBS = 2          # Icarus runs at once
# Signatures: near the sensitivity, with the bit run's noise and a finer step than the traffic's.
NSIG = 1000
P_SIG_DBM = -43.0
SIG_IDLE_US = 70.0       # after the word's end: the timeout (at most 40.3 us on the slowest clock) and margin
SIG_DT = 100e-9
# Traffic: 3 dB over the sensitivity, with the same noise; a coarser step (a chip is 20 steps).
P_TRAFFIC_DBM = -40.0
TRAFFIC_DT = 500e-9
GAP_CHIPS = 6            # off after each burst or packet: the correlators time out (6 chips > 4)
OOK_BURSTS, OOK_BURST_CHIPS = 80, 1000
MAN_PACKETS, MAN_PACKET_CHIPS = 160, 256   # 128 bits a packet
DATA_SEED = 1
SHORT_LEN = 8            # the rate check's word: the product word's last 8 chips
CHIPS_AN_HOUR = 0.1 * 3600 * 1e5           # chip positions in an hour of a channel at 10% occupancy
FA_TAIL = 1e-3           # a false-alarm bound: exceeded with at most this probability at the computed rate


def capture_fraction(word, max_run=MAX_RUN):
    """The share of the places where random chips (1 or 0 with probability 1/2 each) hold the word and a
    level change after it at which the correlator matches: it needs a reference edge at the start of the run
    that holds the word's first chip. That run, with the chips before the word equal to its first, is at
    most max_run long (a longer one times out); so is the run before it (one that times out stops the
    oscillator, and the edge after it is not counted); and where the word starts with a 1 (its first edge
    rising), the run of ones before that one too: an oscillator stopped there stays off through the zeros and
    is started by the word's own rising edge, which the correlator does not take as a reference. A random
    run is k chips long with probability 2^-k."""
    if not word or set(word) - {"0", "1"}:
        raise MeasureError(f"not a chip word: {word!r}")
    r0 = len(word) - len(word.lstrip(word[0]))
    if r0 > max_run:
        return 0.0
    fits = 1.0 - 2.0 ** -max_run                 # a random run of at most max_run chips
    first = 1.0 - 2.0 ** -(max_run - r0 + 1)     # at most max_run - r0 chips equal to the first before the word
    return first * fits * (fits if word[0] == "1" else 1.0)


def formula_rate(word):
    """The design's false-alarm rate a chip position of random OOK: the word's chips and a level change."""
    return 2.0 ** -(len(word) + 1)


def poisson_bound(lam, tail=FA_TAIL):
    """The smallest count c that a Poisson count of mean lam exceeds with probability at most tail."""
    if lam < 0 or math.isnan(lam):
        raise MeasureError(f"no Poisson mean {lam!r}")
    term = math.exp(-lam)
    below, c = term, 0
    while 1.0 - below > tail:
        c += 1
        term *= lam / c
        below += term
    return c


def z_score(count, lam):
    """(count - lam) / sqrt(lam): a Poisson count against its mean."""
    if not lam > 0:
        raise MeasureError(f"no expected count to hold {count:g} against")
    return (count - lam) / math.sqrt(lam)


SIG_FIGURES = ("sig_sent",) + tuple(f"sig_detected_{c}" for c in CLOCKS) + \
    tuple(f"sig_extra_{c}" for c in CLOCKS) + ("osc_on_at_start", "interval_err_us", "glitches")
TRAFFIC_FIGURES = ("chip_positions",) + tuple(f"false_alarms_{c}" for c in CLOCKS) + \
    ("short_windows", "short_matches", "interval_err_us", "glitches")


def _counts(run, names, what):
    missing = [k for k in names if k not in run]
    if missing:
        raise MeasureError(f"the {what} run printed no " + ", ".join(missing))
    counts = [k for k in names if k != "interval_err_us"]
    if any(run[k] != int(run[k]) or run[k] < 0 for k in counts):
        raise MeasureError(f"the {what} run printed a count that is not a whole number")
    if run["interval_err_us"] < 0:
        raise MeasureError(f"the {what} run printed a negative interval error")


def signature_figures(run, nsig=NSIG):
    """The signature run's figures, checked: detected is the fewest signatures that one clock's correlator
    detected, missed the signatures that it missed, extra every other rise of wake_valid on any clock."""
    _counts(run, SIG_FIGURES, "signature")
    if run["sig_sent"] != nsig:
        raise MeasureError(f"the signature run sent {run['sig_sent']:g} signatures, not {nsig}")
    det = {c: int(run[f"sig_detected_{c}"]) for c in CLOCKS}
    if max(det.values()) > nsig:
        raise MeasureError("the signature run detected more signatures than it sent")
    if run["osc_on_at_start"]:
        raise MeasureError(f"{run['osc_on_at_start']:.0f} signatures began with an oscillator still running: "
                           "the idle between signatures is too short")
    worst = min(det.values())
    return {"sent": nsig, "detected": worst, "missed": nsig - worst,
            "extra": sum(int(run[f"sig_extra_{c}"]) for c in CLOCKS), "by_clock": det,
            "interval_err_us": run["interval_err_us"], "glitches": int(run["glitches"])}


def traffic_figures(run, chips, kind):
    """A traffic record's figures, checked: false_alarms is the most rises of the product word's wake_valid on
    one clock; the record maps to chips / CHIPS_AN_HOUR hours of a channel at 10% occupancy."""
    _counts(run, TRAFFIC_FIGURES, kind)
    if run["chip_positions"] != chips:
        raise MeasureError(f"the {kind} record holds {run['chip_positions']:g} chip positions, not {chips}")
    fa = {c: int(run[f"false_alarms_{c}"]) for c in CLOCKS}
    return {"chips": chips, "hours": chips / CHIPS_AN_HOUR, "false_alarms": max(fa.values()), "by_clock": fa,
            "short_windows": int(run["short_windows"]), "short_matches": int(run["short_matches"]),
            "interval_err_us": run["interval_err_us"], "glitches": int(run["glitches"])}


def false_alarm_budget(chips, word=W_PRODUCT):
    """{expected, bound}: the design's rate for the product word over a record of random OOK chips, and the
    count it exceeds with probability FA_TAIL at most."""
    lam = chips * formula_rate(word)
    return {"expected": lam, "bound": poisson_bound(lam)}


def rate_check(ook, short_len=SHORT_LEN):
    """The short word's count on the random OOK record against the design's formula (2^-(N+1) a position)
    and against it with the correlator's restarts (capture_fraction)."""
    word = W_PRODUCT[-short_len:]
    lam_formula = ook["chips"] * formula_rate(word)
    lam = lam_formula * capture_fraction(word)
    m = ook["short_matches"]
    return {"word": word, "windows": ook["short_windows"], "matches": m, "expected_formula": lam_formula,
            "expected": lam, "z_formula": z_score(m, lam_formula), "z": z_score(m, lam)}


def pre_params(params, en_noise):
    """The correlator runs' parameters: the model's (with the bit run's noise), and each run's own."""
    base = dict(params, EN_NOISE=en_noise, TRIM_SLOW=TRIM_SLOW, TRIM_FAST=TRIM_FAST, SHORT_LEN=SHORT_LEN)
    return {
        "model_sig": dict(base, MODE=0, NSIG=NSIG, P_SIG_DBM=P_SIG_DBM, SIG_IDLE_US=SIG_IDLE_US, DT=SIG_DT),
        "model_ook": dict(base, MODE=1, NBURST=OOK_BURSTS, BURST_CHIPS=OOK_BURST_CHIPS, GAP_CHIPS=GAP_CHIPS,
                          P_TRAFFIC_DBM=P_TRAFFIC_DBM, DATA_SEED=DATA_SEED, DT=TRAFFIC_DT),
        "model_man": dict(base, MODE=2, NBURST=MAN_PACKETS, BURST_CHIPS=MAN_PACKET_CHIPS, GAP_CHIPS=GAP_CHIPS,
                          P_TRAFFIC_DBM=P_TRAFFIC_DBM, DATA_SEED=DATA_SEED, DT=TRAFFIC_DT),
    }


def run_models(folder, jobs, workers=ICARUS_JOBS):
    """Run {name: (params, top, sources)} in Icarus, workers at a time: {name: figures}; raise on any failure."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_model, folder, name, params, top, sources)
                   for name, (params, top, sources) in jobs.items()}
        out, errors = {}, []
        for name, fut in futures.items():
            try:
                out[name] = fut.result()
            except MeasureError as e:
                errors.append(str(e))
    if errors:
        raise MeasureError("; ".join(errors))
    return out


# -- the bench --------------------------------------------------------------------------------------------
def read_deck(name):
    path = os.path.join(BENCHES, name)
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e


def pdb_pwl(levels=LEVELS_DBM, idle_end=IDLE_END, level_t=LEVEL_T, edge=20e-9):
    pts = [(0.0, -200.0), (idle_end, -200.0)]
    for k, p in enumerate(levels):
        t = idle_end + k * level_t
        pts += [(t + edge, p), (t + level_t, p)]
    return " ".join(f"{t:.9g} {p:g}" for t, p in pts)


def bench(folder, header, netlist, temp_c):
    ut = K_B * (temp_c + 273.15) / Q_E
    stop_front = IDLE_END + len(LEVELS_DBM) * LEVEL_T
    t_stop = RAMP_T0 + RAMP_SPAN_DB / RAMP_DB_PER_US * 1e-6
    run_decks(folder, [
        ("model_rx", compose(read_deck("model_rx.sp"), BENCHES, header, netlist, {
            "RAMP_T0_US": f"{RAMP_T0 * 1e6:g}", "RAMP_DB_PER_US": f"{RAMP_DB_PER_US:g}",
            "GUESS_DBM": f"{GUESS_DBM:g}", "GUESS_X_MV": f"{GUESS_X_MV:g}", "RAMP_BELOW_DB": f"{RAMP_BELOW_DB:g}",
            "TSTOP_US": f"{t_stop * 1e6:g}u"}), ["model_rx_raw.txt"]),
        ("model_front", compose(read_deck("model_front.sp"), BENCHES, header, netlist,
                                {"PDB_PWL": pdb_pwl(), "TSTOP_US": f"{stop_front * 1e6:.6g}u"}),
         ["model_front_raw.txt"]),
        ("bb_ac", compose(read_deck("bb_ac.sp"), BENCHES, header, netlist,
                          {".param model_runs=0": ".param model_runs=1"}),
         ["bb_ac.txt", "bb_wide.txt", "bb_noise.txt"]),
        ("cmp_hyst", compose(read_deck("cmp_hyst.sp"), BENCHES, header, netlist), ["cmp_hyst.txt"]),
    ])
    t, cols = read_table(os.path.join(folder, "model_front_raw.txt"), ["vdd", "pdb", "dd", "g3"])
    front = front_figures(t, cols)
    law = detector_law(front["levels"], ut)
    ct, cc = read_table(os.path.join(folder, "cmp_hyst.txt"), post_cmp_hyst.NAMES)
    hyst = post_cmp_hyst.measure(ct, cc)
    trips = {"trip_up": hyst["trip_up_mv"] * 1e-3, "trip_dn": hyst["trip_dn_mv"] * 1e-3}
    freq, ac = read_table(os.path.join(folder, "bb_ac.txt"), ["inp", "inn", "out", "ref", "comp"],
                          complex_values=True)
    _, fp = gain_and_pole(freq, transfer(ac))
    _, wide = read_table(os.path.join(folder, "bb_wide.txt"), ["inp", "inn", "out", "ref"])
    bb = bb_static(wide, trips["trip_up"])
    bb["fp"] = fp
    nf, nd = read_table(os.path.join(folder, "bb_noise.txt"), ["onoise"])
    v_rms = noise_rms(nf, nd["onoise"])
    en = input_noise_density(v_rms, bb["a"], fp)

    params = model_params(front, law, bb, trips, ut, 0.0)
    with open(os.path.join(folder, "model_front.txt"), "w") as f:
        f.write("p_dbm a_mv dv_mv dv_fit_mv\n")
        for p, a, dv in front["levels"]:
            fit = ut * ln_i0(a / (law["n"] * ut)) if law["det_lni0"] else law["k"] * a * a
            f.write(f"{p:g} {a * 1e3:.5g} {dv * 1e3:.5g} {fit * 1e3:.5g}\n")
    with open(os.path.join(folder, "model_params.txt"), "w") as f:
        for key, value in params.items():
            f.write(f"{key} {value!r}\n")

    p_start = front["levels"][0][0] - STATIC_BELOW_DB
    static = run_model(folder, "model_static", dict(params, MODE=0, T0_US=5.0, P0_DBM=p_start,
                                                    SLOPE_DB_PER_US=STATIC_DB_PER_US,
                                                    STOP_US=5.0 + 20.0 / STATIC_DB_PER_US))
    static_dbm = static["threshold_dbm"]

    rt, rc = read_table(os.path.join(folder, "model_rx_raw.txt"), ["vdd", "wake", "pdb", "dd"])
    p0 = ramp_start(rt, rc["pdb"], RAMP_T0, RAMP_DB_PER_US)
    rx_dbm = None if never_wakes(rt, rc, RAMP_T0) else ramp_threshold(rt, rc, RAMP_T0)
    # With no edge on the transistors' ramp there is nothing to hold the model's ramp against: neither runs
    # further, and the comparison's figures stay unprinted (row model_threshold then has no value: it fails).
    ramp = None
    if rx_dbm is not None:
        ramp = run_model(folder, "model_ramp", dict(params, MODE=0, T0_US=5.0, P0_DBM=p0,
                                                    SLOPE_DB_PER_US=RAMP_DB_PER_US,
                                                    STOP_US=5.0 + RAMP_SPAN_DB / RAMP_DB_PER_US))
    # The noisy runs: the bit run, and the model with the correlator (the longest first).
    jobs = {name: (p, PRE_TOP, PRE_SOURCES) for name, p in pre_params(params, en).items()}
    jobs["model_bits"] = (dict(params, EN_NOISE=en, MODE=1, NBITS=NBITS, P_BIT_DBM=P_BIT_DBM),
                          "lofter_rx_model_tb", MODEL_SOURCES)
    runs = run_models(folder, jobs)
    bits = runs["model_bits"]
    check_bits(bits)
    ook = traffic_figures(runs["model_ook"], OOK_BURSTS * OOK_BURST_CHIPS, "random OOK")
    man = traffic_figures(runs["model_man"], MAN_PACKETS * MAN_PACKET_CHIPS, "Manchester")
    return {"front": front, "law": law, "bb": bb, "trips": trips, "en": en, "v_rms": v_rms, "ut": ut,
            "static_dbm": static_dbm, "rx_dbm": rx_dbm, "p0": p0,
            "model_dbm": None if ramp is None else ramp["threshold_dbm"],
            "bits": bits, "sig": signature_figures(runs["model_sig"]), "ook": ook, "man": man,
            "ook_budget": false_alarm_budget(ook["chips"]), "rate": rate_check(ook)}


def figure_line(name, value, fmt="{:.6g}"):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no finite value")
    return f"{name} = " + fmt.format(value)


def report(r):
    """The bench's printed lines: comments, then figures (all made before any is printed)."""
    law = r["law"]
    lines = ["# block parameters (schematic blocks, lofter_front extracted; runs of this bench):"]
    for p, a, dv in r["front"]["levels"]:
        lines.append(f"#   front  {p:g} dBm: gate swing {a * 1e3:.4g} mV, detector change {dv * 1e3:.4g} mV")
    form = "U_T ln I0(a / (n U_T))" if law["det_lni0"] else "K a^2"
    lines.append(f"#   detector law kept: {form}; rms {law['rms'] * 1e3:.3g} mV, the other form's "
                 f"{law['rms_other'] * 1e3:.3g} mV")
    lines.append(f"#   baseband noise at out - ref over 1 kHz to 10 MHz: {r['v_rms'] * 1e3:.4g} mV rms (.noise); "
                 "its white input equivalent en_nv_rthz is an estimate")
    lines.append(f"#   ramps: {RAMP_DB_PER_US:g} dB/us from {r['p0']:.3f} dBm (the deck's controller), transistors "
                 "and model alike")
    lines.append("# model_* and every figure from bit_errors on are the model's; rx_threshold_dbm is the transistors'")
    figs = [("g", r["front"]["g"]), ("x0_mv", r["front"]["x0"] * 1e3),
            ("det_lni0", law["det_lni0"], "{:d}"), ("det_n_slope", law["n"]), ("det_k_per_v", law["k"]),
            ("a_gain", r["bb"]["a"]), ("fp_khz", r["bb"]["fp"] / 1e3), ("vos_mv", r["bb"]["vos"] * 1e3),
            ("vout_hi_mv", r["bb"]["hi"] * 1e3), ("vout_lo_mv", r["bb"]["lo"] * 1e3),
            ("trip_up_mv", r["trips"]["trip_up"] * 1e3), ("trip_dn_mv", r["trips"]["trip_dn"] * 1e3),
            ("en_nv_rthz", r["en"] * 1e9),
            ("model_static_threshold_dbm", r["static_dbm"])]
    if r["rx_dbm"] is None:
        lines.append(f"# the transistors' wake did not rise on the ramp from {r['p0']:.3f} dBm over its "
                     f"{RAMP_SPAN_DB:g} dB: their threshold lies above it; model_threshold_dbm, rx_threshold_dbm "
                     f"and threshold_error_db are not printed")
    else:
        figs += [("model_threshold_dbm", r["model_dbm"]),
                 ("rx_threshold_dbm", r["rx_dbm"]),
                 ("threshold_error_db", abs(r["model_dbm"] - r["rx_dbm"]))]
    figs += [("model_bits", r["bits"]["bits"], "{:.0f}"),
             ("bit_errors", r["bits"]["bit_errors"], "{:.0f}"),
             ("wake_edges", r["bits"]["wake_edges"], "{:.0f}"),
             ("sent_rises", r["bits"]["sent_rises"], "{:.0f}"),
             ("edges_per_bit_max", r["bits"]["edges_per_bit_max"], "{:.0f}")]
    figs += pre_figures(r)
    lines += pre_comments(r)
    lines += [figure_line(*f) for f in figs]
    return lines


def pre_comments(r):
    sig, ook, man, rate = r["sig"], r["ook"], r["man"], r["rate"]
    return [
        "# the model with the correlator (model/lofter_pre_model_tb.sv, rtl/lofter_corr.sv): three correlators of the "
        f"product word on clocks {TRIM_SLOW:+.0%}, 0 and {TRIM_FAST:+.0%} from 800 kHz, each record into all three",
        f"#   {NSIG} signatures at {P_SIG_DBM:g} dBm, noise as the bit run's, step {SIG_DT * 1e9:g} ns: detected by "
        + ", ".join(f"{c} {n}" for c, n in sig["by_clock"].items()),
        f"#   random OOK: {OOK_BURSTS} bursts of {OOK_BURST_CHIPS} chips at {P_TRAFFIC_DBM:g} dBm, step "
        f"{TRAFFIC_DT * 1e9:g} ns; false alarms " + ", ".join(f"{c} {n}" for c, n in ook["by_clock"].items()),
        f"#   Manchester: {MAN_PACKETS} packets of {MAN_PACKET_CHIPS // 2} bits at {P_TRAFFIC_DBM:g} dBm; false "
        "alarms " + ", ".join(f"{c} {n}" for c, n in man["by_clock"].items()) + " (rate 0 without chip errors)",
        f"#   hours: chip positions / {CHIPS_AN_HOUR:.3g} (an hour of a channel at 10% occupancy); expected: "
        f"2^-27 a position; bound: exceeded with probability {FA_TAIL:g} at that rate",
        f"#   rate check: word {rate['word']} (the last {len(rate['word'])} chips) on the random OOK record, nominal "
        f"clock; expected_formula {len(rate['word']) + 1} given chips a position, expected with the restarts "
        f"(a fraction {capture_fraction(rate['word']):.4g} of the places)",
    ]


def pre_figures(r):
    sig, ook, man, rate = r["sig"], r["ook"], r["man"], r["rate"]
    n = "{:.0f}"
    return [("sig_sent", sig["sent"], n), ("sig_detected", sig["detected"], n), ("sig_missed", sig["missed"], n),
            ("sig_extra", sig["extra"], n)] + \
        [(f"sig_detected_{c}", sig["by_clock"][c], n) for c in CLOCKS] + \
        [("sig_interval_err_us", sig["interval_err_us"], "{:.4g}"), ("sig_glitches", sig["glitches"], n),
         ("ook_chips", ook["chips"], n), ("ook_hours", ook["hours"], "{:.4g}"),
         ("ook_false_alarms", ook["false_alarms"], n), ("ook_expected", r["ook_budget"]["expected"], "{:.4g}"),
         ("ook_bound", r["ook_budget"]["bound"], n),
         ("man_chips", man["chips"], n), ("man_hours", man["hours"], "{:.4g}"),
         ("man_false_alarms", man["false_alarms"], n),
         ("rate_check_chips", len(rate["word"]), n), ("rate_check_windows", rate["windows"], n),
         ("rate_check_matches", rate["matches"], n),
         ("rate_check_expected_formula", rate["expected_formula"], "{:.4g}"),
         ("rate_check_expected", rate["expected"], "{:.4g}"),
         ("rate_check_z_formula", rate["z_formula"], "{:.3f}"), ("rate_check_z", rate["z"], "{:.3f}")]


def main():
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print("model_bench: not set: " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        return 1
    try:
        temp = float(env["SIGNOFF_TEMP"])
        r = bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], temp)
        lines = report(r)
    except (MeasureError, ValueError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
