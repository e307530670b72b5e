"""The datasheet's curves for Lofter, drawn from the results that `signoff run signoff/lofter.toml` leaves.

    python3 scripts/datasheet_plots.py [BUILD] [OUT]

BUILD is the run's folder (default build/signoff/lofter), OUT the folder for the figures (default docs).
It writes four PNGs, 640 x 400 px, each titled with the view that its curves come from (schematic, extracted
core, model) and the corners. In the whole run of signoff/lofter.toml (a BUILD folder named "lofter")
lofter_front is always extracted, so its "schematic" rows are titled "extracted core, other blocks schematic".

  ds_threshold_hist.png  wake threshold over the 100 mismatch samples at ss_cold and ss_hot (own row
                         threshold_100, from spec/values.csv), with the row's 5.25 and 19 mV limits
  ds_s11.png             S11 in dB over the s11 bench's 380 to 490 MHz sweep at each corner (spec/s11/CORNER/s11.txt),
                         with 433.92 MHz and the -10 dB limit
  ds_startup.png         bias core current, bias_ok and vdd against time at each corner
                         (spec/startup/CORNER/startup.txt), with the 20 us limit and each corner's start time
                         (post_startup's t_start); it shows the run's first 40 us, twice the limit
  ds_detector.png        detector swing det_out - rep_out against input power at tt, the transistors' points and
                         the model's fit (spec/model/tt/model_front.txt, columns p_dbm a_mv dv_mv dv_fit_mv), with
                         the typical wake threshold (row threshold_typical: the DC-ramp threshold, det_out -
                         rep_out from idle to the wake edge) where values.csv has it

The corners of each figure are those at which values.csv holds the row (threshold_spread, s11, bias_startup),
and the curves must give that row's value again (S11 at 433.92 MHz, the start time), so that a table and a
folder from different runs are not drawn together. Every input is read and checked before any figure is
drawn: a missing or garbled input makes it exit 1, naming each one, with no figure written. Only the mark of
the wake threshold may be left out, with a printed note, when values.csv has no threshold_typical row at tt.

The reading is plain Python (tests/test_datasheet_plots.py runs it without matplotlib); only the drawing
functions import matplotlib (`make datasheet` installs it in build/venv-datasheet).
"""
import argparse
import csv
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wrdata import MeasureError, read_table  # noqa: E402
import post_s11  # noqa: E402
import post_startup  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# The netlist column of values.csv, as the view a title names. In this kind-models configuration "configured"
# is the receiver with lofter_front on its extracted layout (parasitics = "c") and the other blocks on their
# schematics; "layout" is the word for the same in other kinds.
VIEWS = {"schematic": "schematic", "configured": "extracted core", "layout": "extracted core"}
# The whole run of signoff/lofter.toml (folder name RECEIVER_RUN) has lofter_front extracted in every row, and
# signoff's netlist column reads "schematic" wherever any other block is on its schematic: there the view is
# the extracted core with the other blocks on their schematics.
RECEIVER_RUN = "lofter"
RECEIVER_VIEWS = {"schematic": "extracted core, other blocks schematic"}

SPREAD_ROW = "threshold_100"
SPREAD_CORNERS = ("ss_cold", "ss_hot")
SPREAD_SAMPLES = 100
SPREAD_LIMITS_MV = (5.25, 19.0)

S11_ROW = "s11"
S11_SWEEP_HZ = (380e6, 490e6)     # benches/s11.sp: ac lin 23 380e6 490e6
S11_LIMIT_DB = -10.0
S11_TABLE_DB = 0.006              # values.csv holds S11 as post_s11 prints it, to 0.01 dB

STARTUP_ROW = "bias_startup"
STARTUP_LIMIT_US = 20.0
STARTUP_TABLE_REL = 1e-5          # values.csv holds t_start as post_startup prints it, to 6 digits

FRONT_FILE = os.path.join("model", "tt", "model_front.txt")
FRONT_COLUMNS = ["p_dbm", "a_mv", "dv_mv", "dv_fit_mv"]
TRIP_ROW = "threshold_typical"     # quiet.threshold_mv at tt: det_out - rep_out from idle to the wake edge
TRIP_CORNER = "tt"

SIZE_IN = (6.4, 4.0)              # at 100 dpi: 640 x 400 px
DPI = 100


# ---- reading ------------------------------------------------------------------------------------------------

def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist), value a float."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    except csv.Error as e:
        raise MeasureError(f"{path}: not CSV: {e}") from e
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}:1: header {lines[0] if lines else 'missing'}, not {','.join(VALUES_HEADER)}")
    rows = []
    for k, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{k}: {len(cells)} fields where {len(VALUES_HEADER)} were expected")
        name, where, value, unit, netlist = cells
        try:
            v = float(value)
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: value not a number: {value[:40]!r}") from e
        if not math.isfinite(v):
            raise MeasureError(f"{path}:{k}: value {value!r} is not finite")
        if not name or not where:
            raise MeasureError(f"{path}:{k}: empty row name or place")
        rows.append((name, where, v, unit, netlist))
    if not rows:
        raise MeasureError(f"{path}: no rows under the header")
    return rows


def view_of(rows, what):
    """The one view (VIEWS) of the given values.csv rows; mixed or unknown netlists fail."""
    nets = sorted({r[4] for r in rows})
    unknown = [n for n in nets if n not in VIEWS]
    if unknown:
        raise MeasureError(f"{what}: netlist {', '.join(map(repr, unknown))} in values.csv is none of "
                           f"{', '.join(VIEWS)}")
    views = sorted({VIEWS[n] for n in nets})
    if len(views) != 1:
        raise MeasureError(f"{what}: values.csv mixes views ({', '.join(views)}) in one figure")
    return views[0]


def rows_named(rows, name, unit, what):
    got = [r for r in rows if r[0] == name]
    if not got:
        raise MeasureError(f"{what}: values.csv has no row {name}")
    bad = sorted({r[3] for r in got if r[3] != unit})
    if bad:
        raise MeasureError(f"{what}: row {name} is in {', '.join(bad)}, not {unit}")
    return got


def threshold_samples(rows, name=SPREAD_ROW, corners=SPREAD_CORNERS, samples=SPREAD_SAMPLES):
    """({corner: [value of sample 1, 2, ...]}, view) of a mismatch row whose places read 'CORNER sample N'."""
    what = f"row {name}"
    got = rows_named(rows, name, "mV", what)
    by = {c: {} for c in corners}
    for _, where, v, _, _ in got:
        m = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not m:
            raise MeasureError(f"{what}: place {where!r} is not 'CORNER sample N'")
        corner, n = m.group(1), int(m.group(2))
        if corner not in by:
            raise MeasureError(f"{what}: corner {corner} is none of {', '.join(corners)}")
        if n in by[corner]:
            raise MeasureError(f"{what}: {corner} sample {n} appears twice")
        by[corner][n] = v
    out = {}
    for c in corners:
        want = set(range(1, samples + 1))
        missing = sorted(want - set(by[c]))
        extra = sorted(set(by[c]) - want)
        if missing or extra:
            parts = []
            if missing:
                parts.append(f"samples {', '.join(map(str, missing))} missing")
            if extra:
                parts.append(f"samples {', '.join(map(str, extra))} beyond {samples}")
            raise MeasureError(f"{what} at {c}: {'; '.join(parts)} (want {samples} samples)")
        out[c] = [by[c][n] for n in range(1, samples + 1)]
    return out, view_of(got, what)


def corner_values(rows, name, unit):
    """([(corner, value)] in the order of values.csv, view) of a row taken once at each corner."""
    what = f"row {name}"
    got = rows_named(rows, name, unit, what)
    seen = []
    for _, where, v, _, _ in got:
        if not re.fullmatch(r"[A-Za-z0-9_]+", where):
            raise MeasureError(f"{what}: place {where!r} is not a corner name")
        if where in [c for c, _ in seen]:
            raise MeasureError(f"{what}: corner {where} appears twice")
        seen.append((where, v))
    return seen, view_of(got, what)


def read_s11(path, table_db=None):
    """(frequency in Hz, S11 in dB, S11 at 433.92 MHz in dB) of an s11.txt (v(port) of benches/s11.sp, complex), S11 = v(port) - 1 as in
    post_s11. With table_db, S11 at 433.92 MHz must agree with it (the row's value in values.csv)."""
    freq, c = read_table(path, ["v"], complex_values=True)
    if any(freq[k] <= freq[k - 1] for k in range(1, len(freq))):
        raise MeasureError(f"{path}: frequencies do not rise")
    lo, hi = S11_SWEEP_HZ
    if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
        raise MeasureError(f"{path}: the sweep {freq[0] / 1e6:g} to {freq[-1] / 1e6:g} MHz does not span "
                           f"{lo / 1e6:g} to {hi / 1e6:g} MHz")
    g = [post_s11.gamma(v) for v in c["v"]]
    try:
        s11 = [post_s11.db(abs(x)) for x in g]
        at_fc = post_s11.db(abs(post_s11.at(freq, g, post_s11.FC)))
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from e
    if table_db is not None and abs(at_fc - table_db) > S11_TABLE_DB:
        raise MeasureError(f"{path}: S11 at {post_s11.FC / 1e6:g} MHz is {at_fc:.3f} dB, values.csv {table_db:g} dB: "
                           f"not the same run")
    return freq, s11, at_fc


def read_startup(path, table_us=None):
    """{t_us, icore_ua, bias_ok_v, vdd_v, t_start_us} of a startup.txt (benches/startup.sp), t_start by
    post_startup. With table_us, t_start must agree with it (the row's value in values.csv)."""
    t, c = read_table(path, post_startup.NAMES)
    try:
        t_start = post_startup.measure(path)["t_start_us"]
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from e
    if table_us is not None and abs(t_start - table_us) > STARTUP_TABLE_REL * abs(table_us) + 1e-9:
        raise MeasureError(f"{path}: start time {t_start:.6g} us, values.csv {table_us:g} us: not the same run")
    return {"t_us": [x * 1e6 for x in t], "icore_ua": [x * 1e6 for x in c["icore"]],
            "bias_ok_v": c["bias_ok"], "vdd_v": c["vdd"], "t_start_us": t_start}


def read_front(path):
    """{p_dbm, a_mv, dv_mv, dv_fit_mv: [values]} of a model_front.txt: a header line 'p_dbm a_mv dv_mv dv_fit_mv',
    then four numbers a line, power rising, both swings above zero (they are drawn on a log scale)."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    numbered = [(k, s.split()) for k, s in enumerate(lines, 1) if s.strip()]
    if not numbered or numbered[0][1] != FRONT_COLUMNS:
        k = numbered[0][0] if numbered else 1
        raise MeasureError(f"{path}:{k}: the header is not '{' '.join(FRONT_COLUMNS)}'")
    cols = {n: [] for n in FRONT_COLUMNS}
    for k, parts in numbered[1:]:
        if len(parts) != len(FRONT_COLUMNS):
            raise MeasureError(f"{path}:{k}: {len(parts)} columns where {len(FRONT_COLUMNS)} were expected")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number: {' '.join(parts)[:60]}") from e
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf in the table")
        if vals[2] <= 0 or vals[3] <= 0:
            raise MeasureError(f"{path}:{k}: a swing at or below zero ({parts[2]}, {parts[3]} mV) cannot be drawn "
                               f"on the log scale")
        if cols["p_dbm"] and vals[0] <= cols["p_dbm"][-1]:
            raise MeasureError(f"{path}:{k}: input power {parts[0]} dBm does not rise")
        for n, v in zip(FRONT_COLUMNS, vals):
            cols[n].append(v)
    if len(cols["p_dbm"]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return cols


def wake_trip(rows):
    """(value in mV, view) of row threshold_typical at tt, or None where values.csv has no such row."""
    got = [r for r in rows if r[0] == TRIP_ROW and r[1] == TRIP_CORNER]
    if not got:
        return None
    if len(got) > 1:
        raise MeasureError(f"row {TRIP_ROW}: {len(got)} values at {TRIP_CORNER}")
    if got[0][3] != "mV":
        raise MeasureError(f"row {TRIP_ROW} is in {got[0][3]}, not mV")
    return got[0][2], view_of(got, f"row {TRIP_ROW}")


def gather(build, samples=SPREAD_SAMPLES):
    """Every input of the four figures, read and checked: (inputs, notes). All the problems found raise one
    MeasureError, a line each. samples: the mismatch samples that row threshold_spread must hold at each corner."""
    spec = os.path.join(build, "spec")
    errors, notes, got = [], [], {}
    try:
        rows = read_values(os.path.join(spec, "values.csv"))
    except MeasureError as e:
        rows = None
        errors.append(str(e))
    if rows is not None:
        try:
            got["threshold"] = threshold_samples(rows, samples=samples)
        except MeasureError as e:
            errors.append(str(e))
        for key, name, unit, bench, table, reader in (
                ("s11", S11_ROW, "dB", "s11", "s11.txt", read_s11),
                ("startup", STARTUP_ROW, "us", "startup", "startup.txt", read_startup)):
            try:
                corners, view = corner_values(rows, name, unit)
            except MeasureError as e:
                errors.append(str(e))
                continue
            curves = []
            for corner, value in corners:
                try:
                    curves.append((corner, reader(os.path.join(spec, bench, corner, table), value)))
                except MeasureError as e:
                    errors.append(str(e))
            got[key] = (curves, view)
        try:
            trip = wake_trip(rows)
            if trip is None:
                notes.append(f"values.csv has no row {TRIP_ROW} at {TRIP_CORNER}: the wake threshold is not marked "
                             f"on ds_detector.png")
            got["trip"] = trip
        except MeasureError as e:
            errors.append(str(e))
    try:
        got["front"] = read_front(os.path.join(spec, FRONT_FILE))
    except MeasureError as e:
        errors.append(str(e))
    if errors:
        raise MeasureError("\n".join(errors))
    if receiver_run(build):
        for key in ("threshold", "s11", "startup", "trip"):
            if got[key] is not None:
                data, view = got[key]
                got[key] = (data, RECEIVER_VIEWS.get(view, view))
    return got, notes


def receiver_run(build):
    """True for the whole run of signoff/lofter.toml (its folder build/signoff/lofter): lofter_front is always
    its extracted layout there, while values.csv writes "schematic" for any row where other blocks are."""
    return os.path.basename(os.path.normpath(build)) == RECEIVER_RUN


# ---- drawing (matplotlib only from here on) -----------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, fig, out, name, build):
    path = os.path.join(out, name)
    tmp = path + ".part"
    fig.savefig(tmp, format="png", dpi=DPI, metadata={
        "Software": "scripts/datasheet_plots.py (matplotlib)",
        "Description": f"Generated by scripts/datasheet_plots.py from {build}"})
    plt.close(fig)
    os.replace(tmp, path)
    return path


def draw_threshold(data, out, build):
    plt = _pyplot()
    samples, view = data
    fig, ax = plt.subplots(figsize=SIZE_IN)
    lo, hi = SPREAD_LIMITS_MV
    edges = [4.0 + 0.5 * k for k in range(33)]          # 4 to 20 mV in 0.5 mV bins
    corners = list(samples)
    ax.hist([samples[c] for c in corners], bins=edges, label=[f"{c} ({len(samples[c])} samples)" for c in corners])
    for x in (lo, hi):
        ax.axvline(x, color="red", linestyle="--", linewidth=1)
    ax.text(lo, 0.97, f" limit {lo:g} mV", color="red", transform=ax.get_xaxis_transform(), va="top")
    ax.text(hi, 0.97, f"limit {hi:g} mV ", color="red", transform=ax.get_xaxis_transform(), va="top", ha="right")
    ax.set_xlim(edges[0], edges[-1])
    ax.set_xlabel("wake threshold, det_out - rep_out from idle to the wake edge (mV)")
    ax.set_ylabel("samples per 0.5 mV bin")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.set_title(f"Wake threshold over mismatch, {view}:\n{', '.join(corners)}", fontsize=10)
    ax.legend(loc="upper right", bbox_to_anchor=(0.97, 0.88))
    ax.grid(True, axis="y", alpha=0.3)
    fig.tight_layout()
    return _save(plt, fig, out, "ds_threshold_hist.png", build)


def draw_s11(data, out, build):
    plt = _pyplot()
    curves, view = data
    fig, ax = plt.subplots(figsize=SIZE_IN)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for k, (corner, (freq, s11, at_fc)) in enumerate(curves):
        col = colors[k % len(colors)]
        ax.plot([f / 1e6 for f in freq], s11, marker=".", color=col, label=f"{corner} ({at_fc:.2f} dB)")
        ax.plot([post_s11.FC / 1e6], [at_fc], "x", color=col)
    ax.plot([], [], "x", color="gray", label="row s11 at the carrier")
    ax.axhline(S11_LIMIT_DB, color="red", linestyle="--", linewidth=1, label=f"limit {S11_LIMIT_DB:g} dB")
    ax.axvline(post_s11.FC / 1e6, color="gray", linestyle=":", linewidth=1, label=f"{post_s11.FC / 1e6:g} MHz")
    ax.set_xlim(S11_SWEEP_HZ[0] / 1e6, S11_SWEEP_HZ[1] / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_title(f"Input S11, {view}: {', '.join(c for c, _ in curves)}")
    ax.legend(loc="lower left", fontsize="small")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    return _save(plt, fig, out, "ds_s11.png", build)


def draw_startup(data, out, build):
    plt = _pyplot()
    curves, view = data
    fig, (top, bot) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, gridspec_kw={"height_ratios": [3, 2]})
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for k, (corner, d) in enumerate(curves):
        col = colors[k % len(colors)]
        top.plot(d["t_us"], d["icore_ua"], color=col, label=f"{corner}: starts at {d['t_start_us']:.2f} us")
        top.plot([d["t_start_us"]], [_at(d["t_us"], d["icore_ua"], d["t_start_us"])], "o", color=col, markersize=4)
        bot.plot(d["t_us"], d["vdd_v"], color=col, linewidth=1)
        bot.plot(d["t_us"], d["bias_ok_v"], color=col, linestyle="--", linewidth=1)
    for ax in (top, bot):
        ax.axvline(STARTUP_LIMIT_US, color="red", linestyle="--", linewidth=1)
        ax.grid(True, alpha=0.3)
    top.text(STARTUP_LIMIT_US, 0.05, f" limit {STARTUP_LIMIT_US:g} us", color="red",
             transform=top.get_xaxis_transform())
    top.set_ylabel("core current (uA)")
    top.legend(loc="lower right", fontsize="small")
    bot.plot([], [], color="black", linewidth=1, label="vdd")
    bot.plot([], [], color="black", linestyle="--", linewidth=1, label="bias_ok")
    bot.legend(loc="lower right", fontsize="small")
    bot.set_ylabel("vdd, bias_ok (V)")
    t_end = min(d["t_us"][-1] for _, d in curves)
    shown = min(t_end, 2 * STARTUP_LIMIT_US)
    bot.set_xlabel("time from the start of the 10 us supply ramp (us)"
                   + (f"; the run goes on to {t_end:.3g} us" if shown < t_end else ""))
    bot.set_xlim(0, shown)
    top.set_title(f"Bias start-up, {view}: {', '.join(c for c, _ in curves)}")
    fig.tight_layout()
    return _save(plt, fig, out, "ds_startup.png", build)


def _at(x, y, x0):
    for k in range(1, len(x)):
        if x[k - 1] <= x0 <= x[k]:
            return y[k - 1] + (y[k] - y[k - 1]) * (x0 - x[k - 1]) / (x[k] - x[k - 1])
    return y[-1]


def draw_detector(front, trip, out, build):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.semilogy(front["p_dbm"], front["dv_mv"], "o", markersize=4, label="transistors")
    ax.semilogy(front["p_dbm"], front["dv_fit_mv"], "-", label="model")
    if trip is not None:
        ax.axhline(trip[0], color="red", linestyle="--", linewidth=1,
                   label=f"wake threshold, DC ramp ({trip[1]}): {trip[0]:.3g} mV")
    from matplotlib.ticker import FuncFormatter
    ax.yaxis.set_major_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
    ax.set_xlabel("input available power (dBm)")
    ax.set_ylabel("detector swing det_out - rep_out (mV)")
    ax.set_title(f"Detector swing against input power, model and transistors: {TRIP_CORNER}")
    ax.legend(loc="upper left", fontsize="small")
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    return _save(plt, fig, out, "ds_detector.png", build)


def main(argv=None):
    p = argparse.ArgumentParser(description="The datasheet's curves from a signoff run of signoff/lofter.toml.")
    p.add_argument("build", nargs="?", default=os.path.join("build", "signoff", "lofter"),
                   help="the run's folder (default build/signoff/lofter)")
    p.add_argument("out", nargs="?", default="docs", help="folder for the PNGs (default docs)")
    a = p.parse_args(argv)
    try:
        got, notes = gather(a.build)
    except MeasureError as e:
        print(f"datasheet_plots: {a.build}: no figure written:\n{e}", file=sys.stderr)
        return 1
    for n in notes:
        print(f"# {n}")
    os.makedirs(a.out, exist_ok=True)
    for path in (draw_threshold(got["threshold"], a.out, a.build), draw_s11(got["s11"], a.out, a.build),
                 draw_startup(got["startup"], a.out, a.build),
                 draw_detector(got["front"], got["trip"], a.out, a.build)):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
