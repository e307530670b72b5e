"""Test logic bench (signoff bench "logic"): the self-checking bench, the reset test and the correlator's
bench, in Icarus Verilog.

Compiles, each with iverilog -g2012 -Wall, into $SIGNOFF_DIR (build/logic when unset):
  lofter_test_tb   tb/lofter_test_tb.sv, model/lofter_rx_model.sv and rtl/*.sv
  lofter_reset_tb  tb/lofter_reset_tb.sv and rtl/*.sv
  lofter_corr_tb   tb/lofter_corr_tb.sv and rtl/*.sv
(rtl/lofter_test_cosim.sv, the wrapper for ngspice's d_cosim, is left out), runs each with vvp into
<name>.log there, echoes its '# FAIL' and '# unknown output' lines (and the correlator bench's '# timeout'
line), and prints

  failures = N               failed checks of lofter_test_tb (row logic_bench)
  checks = M                 checks it made
  unknown_outputs = N        outputs (of tso, mux_en, mux_sel[0], mux_sel[1], osc_en, trim[0] to trim[3],
                             wake_valid) lofter_reset_tb saw unknown (row logic_reset)
  reset_checks = M           single-output looks it made
  corr_sig_runs = N          lofter_corr_tb: clean signatures sent
  corr_sig_rises = N         wake_valid's rises on them (one each when right)
  corr_bad_rises = N         rises on the signatures with one of W's chips inverted (0 when right)
  corr_1011_rises = N        rises on the 1011 bursts (0)
  corr_manchester_rises = N  rises on the 50 kb/s Manchester payloads (0)
  corr_random_chips = N      chips of random 100 kb/s OOK sent
  corr_random_set_in = N     signatures set into them
  corr_random_rises = N      rises on them (between corr_random_set_in and corr_random_bound when right)
  corr_random_bound = N      the bench's upper bound on their matches
  corr_event_failures = N    failed checks of the event cases (pre_en, bias_ok, wake_clr, timeout, rst_n,
                             osc_on), also counted in corr_failures
  corr_unknown_outputs = N   outputs (of osc_en, wake_valid) seen unknown (row corr_reset)
  corr_failures = N          failed checks of lofter_corr_tb (row corr_bench)
  corr_checks = M            checks it made

It exits non-zero and prints no figure when a compile fails or warns (a -Wall warning is taken as a slip to
fix), a run exits non-zero, a log holds a line that is neither a figure, a '#' line nor vvp's '$finish called'
line, a figure is missing, repeated or not a whole number, a run did not print its end line after its
figures, or the figures disagree with the lines beside them (failures against the '# FAIL' lines, at least one
check, failures at most the checks, unknown outputs against the '# unknown output' lines and at most the
outputs looked at, the correlator's event failures at most its failures). The benches bound their own run
time by counts (tclk periods, chips, polls); this script sets no time limit.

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

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (.*)$")
WHOLE = re.compile(r"^[0-9]+$")
FINISH = re.compile(r"^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]*[munpf]?s\)$")


def rtl_sources(root):
    found = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    found = [p for p in found if os.path.basename(p) != "lofter_test_cosim.sv"]
    if not found:
        raise MeasureError(f"no rtl/*.sv under {root}")
    return found


# Each run: its top, its sources, its figures (in the order printed), the figure that counts its checks (at
# least one), the figures that must equal the number of comment lines opening with a marker (and those lines
# are echoed), figures bounded by a number or by another figure, and the line it prints last.
CORR_FIGURES = ["corr_sig_runs", "corr_sig_rises", "corr_bad_rises", "corr_1011_rises", "corr_manchester_rises",
                "corr_random_chips", "corr_random_set_in", "corr_random_rises", "corr_random_bound",
                "corr_event_failures", "corr_unknown_outputs", "corr_failures", "corr_checks"]
RUNS = [
    {"top": "lofter_test_tb", "sources": ["tb/lofter_test_tb.sv", "model/lofter_rx_model.sv"],
     "figures": ["failures", "checks"], "checks": "checks",
     "marks": [("failures", "# FAIL")], "at_most": {"failures": "checks"}, "echo": [],
     "end": "# lofter_test_tb: end"},
    {"top": "lofter_reset_tb", "sources": ["tb/lofter_reset_tb.sv"],
     "figures": ["unknown_outputs", "reset_checks"], "checks": "reset_checks",
     # tso, mux_en, mux_sel[0], mux_sel[1], osc_en, trim[0] to trim[3], wake_valid
     "marks": [("unknown_outputs", "# unknown output")], "at_most": {"unknown_outputs": 10}, "echo": [],
     "end": "# lofter_reset_tb: end"},
    {"top": "lofter_corr_tb", "sources": ["tb/lofter_corr_tb.sv"],
     "figures": CORR_FIGURES, "checks": "corr_checks",
     "marks": [("corr_failures", "# FAIL"), ("corr_unknown_outputs", "# unknown output")],
     # osc_en and wake_valid; each unknown output is also a failed check
     "at_most": {"corr_failures": "corr_checks", "corr_unknown_outputs": 2,
                 "corr_event_failures": "corr_failures"},
     "echo": ["# timeout cases:"], "end": "# lofter_corr_tb: end"},
]


def parse_log(text, run):
    """Return ({figure: int}, [marked lines]) of one run's output, or raise MeasureError."""
    got = {}
    marked = []
    counts = {name: 0 for name, _ in run["marks"]}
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
                continue
            hit = False
            for name, marker in run["marks"]:
                if line.startswith(marker):
                    counts[name] += 1
                    hit = True
            if hit or any(line.startswith(e) for e in run["echo"]):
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
    count = run["checks"]
    if got[count] < 1:
        raise MeasureError(f"{run['top']}: {count} = {got[count]}, no check was made")
    for name, marker in run["marks"]:
        if got[name] != counts[name]:
            raise MeasureError(f"{run['top']}: {name} = {got[name]} beside {counts[name]} '{marker}' lines")
    for name, bound in run["at_most"].items():
        if isinstance(bound, str):
            if got[name] > got[bound]:
                raise MeasureError(f"{run['top']}: {name} = {got[name]} exceeds {bound} = {got[bound]}")
        elif got[name] > bound:
            raise MeasureError(f"{run['top']}: {name} = {got[name]} of {bound} outputs")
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
    """Compile and run the benches; return (figure lines, comment lines) to print."""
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
