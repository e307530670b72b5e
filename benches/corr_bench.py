"""Bench corr (a command): the preamble correlator with lofter_osc on transistors at the corner's two trim
extremes, for one edge error (row parameter skew, us).

signoff runs it for each corner and skew with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's models at the corner, .temp,
.param vdd), SIGNOFF_NETLIST (lofter_osc and the kit buffer) and SIGNOFF_SKEW set. Each deck runs in ngspice
(batch, one thread) behind that header and netlist:
  1. benches/corr_search.sp: lofter_osc alone at the corner finds the slowest and the fastest trim code whose
     frequency lies within 800 kHz +-10% (corr_codes.txt).
  2. benches/corr.sp at each of the two codes, side by side, each in its own folder (corr_slow/, corr_fast/):
     the test logic in d_cosim (build/rtl/lofter_test_cosim.vvp: make rtl) with the oscillator, through the
     timeline of benches/gen_corr.py (benches/tester_corr.inc). One transient each: d_cosim's Icarus process
     runs once, so the search cannot share the deck. E4's wake edge is put at the predicted timeout: E4's
     falling edge (with the edge error) plus 30.5 periods of the code's frequency from the search.
  3. benches/post_corr.py on each: the figures, with the suffix _slow or _fast, and '#' lines for failed
     checks and E4's end state:
       corr_code_slow, corr_code_fast            the codes (from the search)
       corr_freq_khz_slow, corr_freq_khz_fast    their frequencies (the search's oscillator, no mismatch)
       corr_sig_edges_*, corr_bad_edges_*, corr_1011_edges_*, corr_event_failures_*, corr_unknowns_*
It exits non-zero, printing no figure, when a deck fails (ngspice's exit, an error line, a missing table), the
logic is not built, a code cannot be found within +-10%, or a table cannot be read.

    python3 benches/corr_bench.py        (from the project's root, under signoff)
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import gen_corr  # noqa: E402
import post_corr  # noqa: E402
from wrdata import MeasureError, figure, read_pairs  # noqa: E402

NGSPICE = os.environ.get("NGSPICE", "ngspice")
VVP_FILE = os.path.join(ROOT, "build", "rtl", "lofter_test_cosim.vvp")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|"
                        r"cannot|could not|unknown (subckt|model|parameter)|has already run", re.IGNORECASE)
TIMEOUT_PERIODS = 30.5     # from E4's falling edge to the timeout: 2.5 clocks to its detection, 28 counted
EXTREMES = ("slow", "fast")


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e


def inline_includes(text, subs):
    """The deck's text with each relative .include replaced by the file's own text, $ROOT and each token of
    subs replaced (each token must be present)."""
    out = []
    for line in text.split("\n"):
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(2)):
            out.append(f"* --- {m.group(2)}")
            out.append(read_text(os.path.join(HERE, m.group(2))).replace("$ROOT", ROOT))
            continue
        out.append(line)
    body = "\n".join(out)
    for token, value in subs.items():
        if token not in body:
            raise MeasureError(f"the deck has no {token} to set")
        body = body.replace(token, value)
    return body


def compose(name, header, netlist, skew, subs=None):
    """The deck as run: title, signoff's header and netlist, the edge error, then its body, with one thread
    set first in its .control."""
    text = read_text(os.path.join(HERE, name))
    lines = text.split("\n")
    if len(lines) < 2 or not lines[0].strip():
        raise MeasureError(f"{name} has no title line")
    body = inline_includes("\n".join(lines[1:]), subs or {})
    if body.count("\n.control\n") != 1:
        raise MeasureError(f"{name} has no single .control section")
    body = body.replace("\n.control\n", "\n.control\nset num_threads=1\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param skew={skew}", body])


def start(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.Popen([NGSPICE, "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    except OSError as e:
        log.close()
        raise MeasureError(f"cannot run {NGSPICE}: {e.strerror}") from e
    return proc, log


def finish(folder, name, proc, log, table):
    code = proc.wait()
    log.close()
    text = read_text(os.path.join(folder, name + ".log"))
    bad = [ln for ln in text.split("\n") if ERROR_LINE.search(ln)]
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited {code} (see {os.path.join(folder, name)}.log)")
    if bad:
        raise MeasureError(f"{name}: ngspice reported: {bad[0].strip()[:160]}")
    if not os.path.isfile(os.path.join(folder, table)):
        raise MeasureError(f"{name}: ngspice wrote no {table}")


def codes_from(path):
    names = ["code_slow", "code_fast"] + [f"fc_{k}" for k in range(16)]
    pairs = read_pairs(path, names)
    out = {}
    for ext in EXTREMES:
        code = pairs[f"code_{ext}"]
        if code != int(code) or not 0 <= code <= 15:
            raise MeasureError(f"no {ext} code within 800 kHz +-10% at this corner (search gave {code:g})")
        freq = pairs[f"fc_{int(code)}"]
        if not 0.9 * 800e3 <= freq <= 1.1 * 800e3:
            raise MeasureError(f"the {ext} code {int(code)} runs at {freq:.6g} Hz, outside 800 kHz +-10%")
        out[ext] = (int(code), freq)
    return out


def bench(folder, header, netlist, skew):
    """Run the search and both extremes; return the lines to print."""
    if not os.path.isfile(VVP_FILE):
        raise MeasureError(f"no compiled logic {os.path.relpath(VVP_FILE, ROOT)}: run make rtl")
    search = compose("corr_search.sp", header, netlist, skew)
    proc, log = start(folder, "corr_search", search)
    finish(folder, "corr_search", proc, log, "corr_codes.txt")
    codes = codes_from(os.path.join(folder, "corr_codes.txt"))
    runs = []
    e4 = {}
    for ext in EXTREMES:
        code, freq = codes[ext]
        e4[ext] = (gen_corr.e4_last_fall() + skew) * 1e-6 + TIMEOUT_PERIODS / freq
        deck = compose("corr.sp", header, netlist, skew, {
            "@CODE@": str(code), "@T_E4@": f"{e4[ext]:.9e}", "@T_STOP@": f"{gen_corr.TSTOP_US:g}u"})
        sub = os.path.join(folder, f"corr_{ext}")
        runs.append((ext, sub) + start(sub, "corr", deck))
    errors = []
    for ext, sub, proc, log in runs:
        try:
            finish(sub, "corr", proc, log, post_corr.TABLE)
        except MeasureError as e:
            errors.append(f"{ext}: {e}")
    if errors:
        raise MeasureError("; ".join(errors))
    lines = []
    values = []
    for ext in EXTREMES:
        code, freq = codes[ext]
        found, notes = post_corr.measure_file(os.path.join(folder, f"corr_{ext}"), e4[ext])
        lines += [f"# {ext} (code {code}): {n[2:]}" for n in notes]
        values.append((f"corr_code_{ext}", code, "{:d}"))
        values.append((f"corr_freq_khz_{ext}", freq / 1e3, "{:.2f}"))
        values += [(f"{name}_{ext}", v, "{:d}") for name, v in found.items()]
    return lines, values


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "corr")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it under signoff)")
        skew_text = os.environ.get("SIGNOFF_SKEW")
        if skew_text is None:
            raise MeasureError("SIGNOFF_SKEW is not set: the row gives the edge error (at = {skew = [...]})")
        skew = float(skew_text)
        lines, values = bench(os.path.abspath(folder), header, netlist, skew)
    except (MeasureError, ValueError) as e:
        print(f"corr_bench: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value, fmt in values:
        figure(name, value, fmt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
