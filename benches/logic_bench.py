"""Test logic bench (signoff bench "logic"): the self-checking bench and the reset test, in Icarus Verilog.

Compiles, each with iverilog -g2012 -Wall, into $SIGNOFF_DIR (build/logic when unset):
  lofter_test_tb   tb/lofter_test_tb.sv, model/lofter_rx_model.sv and rtl/*.sv
  lofter_reset_tb  tb/lofter_reset_tb.sv and rtl/*.sv
(rtl/lofter_test_cosim.sv, the wrapper for ngspice's d_cosim, is left out), runs each with vvp into
<name>.log there, echoes its '# FAIL' and '# unknown output' lines, and prints

  failures = N          failed checks of lofter_test_tb (row logic_bench)
  checks = M            checks it made
  unknown_outputs = N   outputs (of tso, mux_en, mux_sel[0], mux_sel[1]) lofter_reset_tb saw unknown (row logic_reset)
  reset_checks = M      single-output looks it made

It exits non-zero and prints no figure when a compile fails or warns (a -Wall warning is taken as a slip to
fix), a run exits non-zero, a log holds a line that is neither a figure, a '#' line nor vvp's '$finish called'
line, a figure is missing, repeated or not a whole number, a run did not print its end line after its
figures, or the figures disagree with the lines beside them (failures against the '# FAIL' lines, at least one
check, unknown_outputs against the '# unknown output' lines and at most 4). The benches bound their own run
time by counts of tclk periods; this script sets no time limit.

    python3 benches/logic_bench.py
"""
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
N_OUTPUTS = 4    # tso, mux_en, mux_sel[0], mux_sel[1]

FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
WHOLE = re.compile(r"^[0-9]+$")
FINISH = re.compile(r"^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]*[munpf]?s\)$")


def rtl_sources(root):
    found = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    found = [p for p in found if os.path.basename(p) != "lofter_test_cosim.sv"]
    if not found:
        raise MeasureError(f"no rtl/*.sv under {root}")
    return found


# Each run: its top, its sources, its figures, the comment lines that the first figure must match in number,
# and the line it prints last.
RUNS = [
    {"top": "lofter_test_tb", "sources": ["tb/lofter_test_tb.sv", "model/lofter_rx_model.sv"],
     "figures": ["failures", "checks"], "marker": "# FAIL", "end": "# lofter_test_tb: end"},
    {"top": "lofter_reset_tb", "sources": ["tb/lofter_reset_tb.sv"],
     "figures": ["unknown_outputs", "reset_checks"], "marker": "# unknown output", "end": "# lofter_reset_tb: end"},
]


def parse_log(text, run):
    """Return ({figure: int}, [marked lines]) of one run's output, or raise MeasureError."""
    got = {}
    marked = []
    end_at = None
    last_figure_at = None
    for k, raw in enumerate(text.split("\n"), 1):
        line = raw.rstrip("\r")
        if not line.strip():
            continue
        if line.startswith("#"):
            if line == run["end"]:
                if end_at is not None:
                    raise MeasureError(f"line {k}: a second end line")
                end_at = k
            elif line.startswith(run["marker"]):
                marked.append(line)
            continue
        if FINISH.match(line):
            continue
        m = FIGURE.match(line)
        if m is None:
            raise MeasureError(f"line {k}: not a figure, a '#' line or vvp's $finish line: {line[:80]!r}")
        name, value = m.groups()
        if name not in run["figures"]:
            raise MeasureError(f"line {k}: figure {name!r} is not one of {run['top']}'s")
        if name in got:
            raise MeasureError(f"line {k}: figure {name} printed twice")
        if not WHOLE.match(value):
            raise MeasureError(f"line {k}: {name} = {value[:40]!r} is not a whole number")
        got[name] = int(value)
        last_figure_at = k
    for name in run["figures"]:
        if name not in got:
            raise MeasureError(f"{run['top']} printed no '{name} = N' line")
    if end_at is None:
        raise MeasureError(f"{run['top']} did not reach its end (no '{run['end']}' line)")
    if end_at < last_figure_at:
        raise MeasureError(f"{run['top']} printed a figure after its end line")
    first, count = run["figures"]
    if got[count] < 1:
        raise MeasureError(f"{run['top']}: {count} = {got[count]}, no check was made")
    if got[first] != len(marked):
        raise MeasureError(f"{run['top']}: {first} = {got[first]} beside {len(marked)} '{run['marker']}' lines")
    if run["top"] == "lofter_test_tb" and got["failures"] > got["checks"]:
        raise MeasureError(f"failures = {got['failures']} exceeds checks = {got['checks']}")
    if run["top"] == "lofter_reset_tb" and got["unknown_outputs"] > N_OUTPUTS:
        raise MeasureError(f"unknown_outputs = {got['unknown_outputs']} of {N_OUTPUTS} outputs")
    return got, marked


def compile_run(root, out, run):
    sources = [os.path.join(root, s) for s in run["sources"]] + rtl_sources(root)
    for path in sources:
        if not os.path.isfile(path):
            raise MeasureError(f"missing source {os.path.relpath(path, root)}")
    vvp_file = os.path.join(out, run["top"] + ".vvp")
    cmd = [IVERILOG, "-g2012", "-Wall", "-s", run["top"], "-o", vvp_file, *sources]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise MeasureError(f"cannot run {IVERILOG}: {e.strerror}") from e
    with open(os.path.join(out, run["top"] + ".compile.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{run['top']}: iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    if (done.stdout + done.stderr).strip():
        raise MeasureError(f"{run['top']}: iverilog -Wall warned:\n{done.stdout}{done.stderr}")
    return vvp_file


def simulate(out, run, vvp_file):
    log = os.path.join(out, run["top"] + ".log")
    try:
        done = subprocess.run([VVP, "-n", vvp_file], capture_output=True, text=True, cwd=out)
    except OSError as e:
        raise MeasureError(f"cannot run {VVP}: {e.strerror}") from e
    with open(log, "w") as f:
        f.write(done.stdout)
        if done.stderr:
            f.write("\n# stderr:\n" + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{run['top']}: vvp exited {done.returncode} (log {log})")
    if done.stderr.strip():
        raise MeasureError(f"{run['top']}: vvp wrote to stderr: {done.stderr.strip()[:200]}")
    return done.stdout


def bench(root, out):
    """Compile and run both benches; return (figure lines, comment lines) to print."""
    os.makedirs(out, exist_ok=True)
    figures = []
    comments = []
    for run in RUNS:
        vvp_file = compile_run(root, out, run)
        got, marked = parse_log(simulate(out, run, vvp_file), run)
        comments += marked
        figures += [f"{name} = {got[name]}" for name in run["figures"]]
    return figures, comments


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        figures, comments = bench(ROOT, out)
    except MeasureError as e:
        print(f"logic_bench: {e}", file=sys.stderr)
        return 1
    for line in comments + figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
