"""Benches corr and corr_events (commands): the preamble correlator with lofter_osc on transistors at the
corner's two trim extremes.

signoff runs it with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's models at the corner, .temp, .param vdd) and
SIGNOFF_NETLIST (lofter_osc and the kit buffer) set; bench corr at every corner, bench corr_events (argument
events) at typical only. Each deck runs in ngspice (batch, one thread) behind that header and netlist, one
after the other (one ngspice process at a time):
  1. benches/corr_search.sp: lofter_osc alone at the corner finds the slowest and the fastest trim code whose
     frequency lies within 800 kHz +-10% (corr_codes.txt).
  2. benches/corr.sp, one transient: the test logic in d_cosim (build/rtl/lofter_test_cosim.vvp: make rtl) with
     the oscillator, through a timeline of benches/gen_corr.py. corr: benches/tester_corr.inc, the slowest code
     for the signature and the signature with one chip inverted (edge error +1.5 us), then the fastest for the
     signature and a 1011 burst (-1.5 us). corr_events: benches/tester_corr_events.inc, the fastest code
     (-1.5 us) for the event cases and a clean signature after them; E4's wake edge is put at the predicted
     timeout: E4's falling edge plus 30.5 periods of the code's frequency from the search.
  3. benches/post_corr.py: the figures, and '#' lines for failed checks and each case's stop.
       corr_code_slow, corr_code_fast            the codes (from the search)
       corr_freq_khz_slow, corr_freq_khz_fast    their frequencies (the search's oscillator, no mismatch)
     corr:        corr_sig_edges_slow, corr_bad_edges_slow, corr_case_failures_slow, corr_unknowns_slow,
                  corr_sig_edges_fast, corr_1011_edges_fast, corr_case_failures_fast, corr_unknowns_fast,
                  corr_run_khz_slow, corr_run_khz_fast (clk_osc in the run)
     corr_events: corr_event_failures, corr_unknowns, corr_run_khz
It exits non-zero, printing no figure, when a deck fails (ngspice's exit, an error line, a missing table), the
logic is not built, a code cannot be found within +-10%, or a table cannot be read.

    python3 benches/corr_bench.py [events]       (from the project's root, under signoff)
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import gen_corr  # noqa: E402
import post_corr  # noqa: E402
import ngrun  # noqa: E402
from wrdata import MeasureError, figure, read_pairs  # noqa: E402

VVP_FILE = os.path.join(ROOT, "build", "rtl", "lofter_test_cosim.vvp")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e


def inline_includes(text, subs):
    """The deck's text with each token of subs replaced (each must be present, in the deck or an include) and
    each relative .include replaced by the file's own text, $ROOT in it by the project's root."""
    found = {token for token in subs if token in text}
    for token in found:
        text = text.replace(token, subs[token])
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
        if token in found:
            continue
        if token not in body:
            raise MeasureError(f"the deck has no {token} to set")
        body = body.replace(token, value)
    left = re.search(r"@[A-Z0-9_]+@", body)
    if left:
        raise MeasureError(f"the deck's {left.group(0)} is not set")
    return body


def compose(name, header, netlist, subs=None):
    """The deck as run: title, signoff's header and netlist, then its body, with one thread set first in its
    .control."""
    text = read_text(os.path.join(HERE, name))
    lines = text.split("\n")
    if len(lines) < 2 or not lines[0].strip():
        raise MeasureError(f"{name} has no title line")
    body = inline_includes("\n".join(lines[1:]), subs or {})
    if body.count("\n.control\n") != 1:
        raise MeasureError(f"{name} has no single .control section")
    body = body.replace("\n.control\n", "\n.control\nset num_threads=1\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body])


def codes_from(path):
    names = ["code_slow", "code_fast"] + [f"fc_{k}" for k in range(16)]
    pairs = read_pairs(path, names)
    out = {}
    for ext in post_corr.EXTREMES:
        code = pairs[f"code_{ext}"]
        if code != int(code) or not 0 <= code <= 15:
            raise MeasureError(f"no {ext} code within 800 kHz +-10% at this corner (search gave {code:g})")
        freq = pairs[f"fc_{int(code)}"]
        if not 0.9 * 800e3 <= freq <= 1.1 * 800e3:
            raise MeasureError(f"the {ext} code {int(code)} runs at {freq:.6g} Hz, outside 800 kHz +-10%")
        out[ext] = (int(code), freq)
    return out


def run(folder, name, deck, table):
    proc, log = ngrun.start(folder, name, deck)
    ngrun.finish(folder, name, proc, log, [table])


def bench(folder, header, netlist, events=False):
    """Run the search and the timeline; return the lines to print and the figures [(name, value, format)]."""
    if not os.path.isfile(VVP_FILE):
        raise MeasureError(f"no compiled logic {os.path.relpath(VVP_FILE, ROOT)}: run make rtl")
    run(folder, "corr_search", compose("corr_search.sp", header, netlist), "corr_codes.txt")
    codes = codes_from(os.path.join(folder, "corr_codes.txt"))
    tl = gen_corr.EVENTS if events else gen_corr.MAIN
    subs = {"@TIMELINE@": tl.include(), "@CODE_SLOW@": str(codes["slow"][0]),
            "@CODE_FAST@": str(codes["fast"][0]), "@T_STOP@": f"{tl.tstop:g}u"}
    t_e4 = None
    if events:
        t_e4 = tl.e4_last_fall() * 1e-6 + gen_corr.TIMEOUT_PERIODS / codes["fast"][1]
        subs["@T_E4@"] = f"{t_e4:.9e}"
    run(folder, "corr", compose("corr.sp", header, netlist, subs), post_corr.TABLE)
    values = []
    for ext in post_corr.EXTREMES:
        code, freq = codes[ext]
        values.append((f"corr_code_{ext}", code, "{:d}"))
        values.append((f"corr_freq_khz_{ext}", freq / 1e3, "{:.2f}"))
    if events:
        found, lines = post_corr.measure_events_file(folder, codes["fast"][0], t_e4)
    else:
        found, lines = post_corr.measure_main_file(folder, {ext: codes[ext][0] for ext in post_corr.EXTREMES})
    values += [(name, v, "{:d}" if isinstance(v, int) else "{:.2f}") for name, v in found.items()]
    return lines, values


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "corr")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if argv not in ([], ["events"]):
            raise MeasureError("usage: corr_bench.py [events]")
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it under signoff)")
        lines, values = bench(os.path.abspath(folder), header, netlist, events=argv == ["events"])
    except (MeasureError, ValueError) as e:
        print(f"corr_bench: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value, fmt in values:
        figure(name, value, fmt)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
