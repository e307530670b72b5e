"""Lofter test logic through the kit's stock OpenROAD flow (ORFS, in $FLOW_HOME) on sky130_fd_sc_hd.

Runs the flow's Makefile on flow/config.mk through the final report, on one thread, with every output under
$SIGNOFF_DIR (else build/flow), then reads its reports and prints

    route_violations = N    the detailed router's violation count at the end of routing
    setup_slack_ns = X      worst setup slack over the slow and fast corners (recovery and the asynchronous
                            inputs' bound included), on the routed block with its extracted parasitics
    hold_slack_ns = X       worst hold slack over both corners (removal included)

after '#' lines with each corner's slacks, the asynchronous inputs' bounds, the cell count and the wall time.
Exits non-zero, with no figure printed, when the flow fails, a report or a section of one is missing, a line
can't be read, or the timing is not fully constrained (check_setup not clean, an asynchronous input not bounded
by its set_max_delay, or its hold not false).

    python3 flow/run_flow.py
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

CORNERS = ("slow", "fast")           # flow/config.mk: CORNERS = slow fast
# flow/constraint.sdc: bounded by set_max_delay, hold false
ASYNC_INPUTS = ("wake", "bias_ok", "clk_osc", "wake_clr")
PLATFORM = "sky130hd"
DESIGN = "lofter_test"
VARIANT = "base"
SLACK_REPORT = "6_corner_slack.rpt"  # written by flow/final_slack.tcl
ROUTE_LOG = "5_2_route.log"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
ROUTE_METRIC_KEY = "detailedroute__route__drc_errors"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow failed, or a report is missing or can't be read."""


def to_float(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


## Slack report ---------------------------------------------------------------------------------------------
def parse_sections(text):
    """{title: body} of a report in sections that each open with a line '=== title'."""
    sections = {}
    title = None
    for line in text.splitlines():
        if line.startswith("==="):
            title = line[3:].strip()
            if not title:
                raise FlowError("a section line has no title")
            if title in sections:
                raise FlowError(f"section '{title}' appears twice")
            sections[title] = []
        elif title is None:
            if line.strip():
                raise FlowError(f"text before the first section: '{line.strip()}'")
        else:
            sections[title].append(line)
    return {t: "\n".join(lines) for t, lines in sections.items()}


def section(sections, title):
    if title not in sections:
        raise FlowError(f"the slack report has no section '{title}'")
    return sections[title]


def parse_paths(body, what):
    """The paths of one report_checks output: [{startpoint, group, type, corner, slack, bound}].

    'No paths found.' gives []; any other text without a complete path fails."""
    if body.strip() == "No paths found.":
        return []
    chunks = re.split(r"^(?=Startpoint: )", body, flags=re.M)
    if chunks[0].strip():
        raise FlowError(f"{what}: text ahead of the first path: '{chunks[0].strip().splitlines()[0]}'")
    paths = []
    for chunk in chunks[1:]:
        path = {"startpoint": chunk.split("\n", 1)[0][len("Startpoint: "):].split(" (")[0].strip()}
        for key, label in (("group", "Path Group"), ("type", "Path Type"), ("corner", "Corner")):
            found = re.findall(rf"^{label}: (.+?)\s*$", chunk, flags=re.M)
            if len(found) != 1:
                raise FlowError(f"{what}: a path from {path['startpoint']} has {len(found)} '{label}' lines")
            path[key] = found[0]
        slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", chunk, flags=re.M)
        if len(slacks) != 1:
            raise FlowError(f"{what}: a path from {path['startpoint']} has {len(slacks)} slack lines")
        value, verdict = slacks[0]
        path["slack"] = to_float(value, f"{what}, slack of the path from {path['startpoint']}")
        if (verdict == "VIOLATED") != (path["slack"] < 0):
            raise FlowError(f"{what}: slack {value} is marked {verdict}")
        bounds = re.findall(r"^\s*\S+\s+(\S+)\s+max_delay\s*$", chunk, flags=re.M)
        path["bound"] = to_float(bounds[0], f"{what}, max_delay") if len(bounds) == 1 else None
        paths.append(path)
    return paths


def corner_slack(sections, corner, check):
    """Worst slack (ns) and its path of one corner's setup or hold section."""
    side = {"setup": "max", "hold": "min"}[check]
    what = f"corner {corner} {check}"
    paths = parse_paths(section(sections, what), what)
    if not paths:
        raise FlowError(f"{what}: no path was timed")
    for path in paths:
        if path["corner"] != corner or path["type"] != side:
            raise FlowError(f"{what}: a path is of corner {path['corner']}, type {path['type']}")
    worst = min(paths, key=lambda p: p["slack"])
    return worst["slack"], worst


def worst_slacks(sections, corners=CORNERS):
    """{'setup': (slack, corner), 'hold': (slack, corner), 'corners': {corner: {check: (slack, path)}}}."""
    per_corner = {c: {check: corner_slack(sections, c, check) for check in ("setup", "hold")} for c in corners}
    result = {"corners": per_corner}
    for check in ("setup", "hold"):
        corner = min(corners, key=lambda c: per_corner[c][check][0])
        result[check] = (per_corner[corner][check][0], corner)
    return result


def async_bound(sections, corner, port):
    """(bound, slack) of the input port's path at the corner: one max path, bounded by a set_max_delay; no
    min path (its hold false)."""
    what = f"corner {corner} async {port} max"
    paths = parse_paths(section(sections, what), what)
    if len(paths) != 1 or paths[0]["startpoint"] != port:
        raise FlowError(f"{what}: expected the one path from {port}, found {len(paths)}")
    if paths[0]["bound"] is None:
        raise FlowError(f"{what}: the path from {port} is not bounded by a set_max_delay")
    if paths[0]["corner"] != corner or paths[0]["type"] != "max":
        raise FlowError(f"{what}: the path is of corner {paths[0]['corner']}, type {paths[0]['type']}")
    what_min = f"corner {corner} async {port} min"
    if parse_paths(section(sections, what_min), what_min):
        raise FlowError(f"{what_min}: {port} has a hold path; its hold is meant to be false")
    return paths[0]["bound"], paths[0]["slack"]


def check_setup_clean(sections):
    body = section(sections, "check_setup").strip()
    if body:
        raise FlowError("check_setup is not clean: " + " / ".join(body.splitlines()[:6]))


## Router ---------------------------------------------------------------------------------------------------
def violations_from_log(text):
    """The detailed router's count at its last iteration: the last '[INFO DRT-0199] Number of violations = N.'"""
    lines = [line for line in text.splitlines() if "DRT-0199" in line]
    if not lines:
        raise FlowError("the route log has no violation count (DRT-0199)")
    m = re.fullmatch(r"\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", lines[-1])
    if not m:
        raise FlowError(f"the route log's last violation count can't be read: '{lines[-1].strip()}'")
    return int(m.group(1))


def violations_from_metrics(text):
    """The router's final count in the route step's metrics (json)."""
    try:
        metrics = json.loads(text)
    except ValueError as e:
        raise FlowError(f"the route metrics are not json: {e}")
    value = metrics.get(ROUTE_METRIC_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics have no count '{ROUTE_METRIC_KEY}' (found {value!r})")
    return value


def route_violations(log_text, metrics_text):
    """The violation count, which the route log and its metrics must agree on."""
    from_log = violations_from_log(log_text)
    from_metrics = violations_from_metrics(metrics_text)
    if from_log != from_metrics:
        raise FlowError(f"the route log counts {from_log} violations, its metrics {from_metrics}")
    return from_log


## Report ---------------------------------------------------------------------------------------------------
def figure_lines(slack_text, route_log, route_metrics):
    """The '#' lines and the three figures, from the reports' texts."""
    sections = parse_sections(slack_text)
    check_setup_clean(sections)
    slacks = worst_slacks(sections)
    lines = []
    for corner in CORNERS:
        (setup, sp), (hold, hp) = slacks["corners"][corner]["setup"], slacks["corners"][corner]["hold"]
        lines.append(f"# corner {corner}: setup {setup:.4f} ns ({sp['group']}, from {sp['startpoint']}), "
                     f"hold {hold:.4f} ns ({hp['group']}, from {hp['startpoint']})")
        for port in ASYNC_INPUTS:
            bound, slack = async_bound(sections, corner, port)
            lines.append(f"# corner {corner}: {port} bounded at {bound:.4f} ns with {slack:.4f} ns to spare, hold false")
    violations = route_violations(route_log, route_metrics)
    lines.append(f"# setup worst at {slacks['setup'][1]}, hold worst at {slacks['hold'][1]}")
    lines.append(f"route_violations = {violations}")
    lines.append(f"setup_slack_ns = {slacks['setup'][0]:.4f}")
    lines.append(f"hold_slack_ns = {slacks['hold'][0]:.4f}")
    return lines


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def cell_count(text):
    """A '#' line with the final block's cell counts from the final report's metrics (json), or None."""
    try:
        metrics = json.loads(text)
    except ValueError:
        return None
    if not isinstance(metrics, dict):
        return None
    total = metrics.get("finish__design__instance__count__stdcell")
    flops = metrics.get("finish__design__instance__count__class:sequential_cell")
    if not isinstance(total, int) or not isinstance(flops, int):
        return None
    return f"# cells: {total} in the final block, {flops} of them flip-flops (taps and buffers in, fill out)"


def run_flow(root, work, log_path):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no ORFS Makefile in FLOW_HOME ('{flow_home}')")
    pdk_root = os.environ.get("PDK_ROOT", "")
    lib_dir = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    for lib in ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        if not os.path.isfile(os.path.join(lib_dir, lib)):
            raise FlowError(f"missing corner Liberty {lib} under $PDK_ROOT ('{pdk_root}')")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    cmd = ["make", "-j1", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}",
           f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "finish"]
    with open(log_path, "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, env=env)
    if rc != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-25:]
        raise FlowError(f"the flow failed (make exit {rc}); the end of {log_path}:\n" + "\n".join(tail))


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "flow")
    out = os.path.abspath(out)
    work = os.path.join(out, "orfs")
    start = time.time()
    try:
        os.makedirs(out, exist_ok=True)
        run_flow(root, work, os.path.join(out, "flow_make.log"))
        reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
        lines = figure_lines(read(os.path.join(reports, SLACK_REPORT)), read(os.path.join(logs, ROUTE_LOG)),
                             read(os.path.join(logs, ROUTE_METRICS)))
    except FlowError as e:
        print(f"run_flow: {e}", file=sys.stderr)
        return 1
    final = os.path.join(logs, FINAL_METRICS)
    cells = cell_count(open(final).read()) if os.path.isfile(final) else None
    print(f"# flow: ORFS {PLATFORM}, {DESIGN}, corners {' '.join(CORNERS)}, in {work}")
    if cells:
        print(cells)
    print(f"# wall time: {time.time() - start:.0f} s")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
