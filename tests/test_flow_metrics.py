"""Tests of the flow's figures (flow/run_flow.py): worst slack over the slow and fast corners, the asynchronous
inputs' bounds, the router's violation count, and failure on a missing or garbled report."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
FLOW = os.path.normpath(os.path.join(HERE, "..", "flow"))
CASES = os.path.join(HERE, "cases", "flow")
if FLOW not in sys.path:
    sys.path.insert(0, FLOW)

import run_flow
from run_flow import FlowError


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def drop_section(text, title):
    """The report without the section '=== title' (up to the next section)."""
    start = text.index(f"=== {title}\n")
    end = text.find("\n=== ", start + 1)
    return text[:start] + (text[end + 1:] if end >= 0 else "")


def figures(lines):
    return {k.strip(): float(v) for k, v in (l.split(" = ") for l in lines if not l.startswith("#"))}


class Slack(unittest.TestCase):
    def test_setup_worst_at_slow_hold_worst_at_fast(self):
        got = run_flow.worst_slacks(run_flow.parse_sections(case("corner_slack_setup_slow.rpt")))
        self.assertAlmostEqual(got["setup"][0], 3.3867, delta=1e-4)
        self.assertEqual(got["setup"][1], "slow")
        self.assertAlmostEqual(got["hold"][0], 0.1123, delta=1e-4)
        self.assertEqual(got["hold"][1], "fast")
        # each corner's worst, picked among its path groups (the recovery, bound and tcs_n paths are larger)
        self.assertAlmostEqual(got["corners"]["slow"]["setup"][0], 3.3867, delta=1e-4)
        self.assertAlmostEqual(got["corners"]["fast"]["setup"][0], 4.4061, delta=1e-4)
        self.assertAlmostEqual(got["corners"]["slow"]["hold"][0], 0.4708, delta=1e-4)
        self.assertAlmostEqual(got["corners"]["fast"]["hold"][0], 0.1123, delta=1e-4)
        self.assertEqual(got["corners"]["slow"]["setup"][1]["startpoint"], "tsi")

    def test_corners_swapped(self):
        got = run_flow.worst_slacks(run_flow.parse_sections(case("corner_slack_setup_fast.rpt")))
        self.assertAlmostEqual(got["setup"][0], 3.3867, delta=1e-4)
        self.assertEqual(got["setup"][1], "fast")
        self.assertAlmostEqual(got["hold"][0], 0.1123, delta=1e-4)
        self.assertEqual(got["hold"][1], "slow")

    def test_negative_slack_kept_negative(self):
        got = run_flow.worst_slacks(run_flow.parse_sections(case("corner_slack_violated.rpt")))
        self.assertAlmostEqual(got["setup"][0], -0.1234, delta=1e-4)
        self.assertAlmostEqual(got["hold"][0], -0.0456, delta=1e-4)

    def test_figure_lines(self):
        lines = run_flow.figure_lines(case("corner_slack_setup_slow.rpt"), case("route_clean.log"),
                                      case("route_clean.json"))
        self.assertEqual([l for l in lines if not l.startswith("#")],
                         ["route_violations = 0", "setup_slack_ns = 3.3867", "hold_slack_ns = 0.1123"])
        got = figures(run_flow.figure_lines(case("corner_slack_violated.rpt"), case("route_left.log"),
                                            case("route_left.json")))
        self.assertEqual(got, {"route_violations": 3, "setup_slack_ns": -0.1234, "hold_slack_ns": -0.0456})

    def test_missing_corner_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(run_flow.parse_sections(case("corner_slack_no_fast.rpt")))

    def test_missing_section_fails(self):
        text = case("corner_slack_setup_slow.rpt")
        for title in ("corner slow hold", "corner fast setup", "check_setup", "corner fast async bias_ok max",
                      "corner slow async wake min", "corner slow async clk_osc max", "corner fast async wake_clr min"):
            with self.subTest(title=title), self.assertRaises(FlowError):
                run_flow.figure_lines(drop_section(text, title), case("route_clean.log"), case("route_clean.json"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(run_flow.parse_sections(case("corner_slack_garbled.rpt")))

    def test_path_without_slack_or_corner_fails(self):
        text = case("corner_slack_setup_slow.rpt")
        for old, new in (("             0.1123   slack (MET)", ""), ("Corner: fast\n", ""),
                         ("             4.4061   slack (MET)", "             4.4061   slack (VIOLATED)"),
                         ("=== corner fast hold\n", "=== corner fast hold\nNo paths found.\n")):
            with self.subTest(old=old), self.assertRaises(FlowError):
                run_flow.worst_slacks(run_flow.parse_sections(text.replace(old, new, 1)))

    def test_empty_section_fails(self):
        text = case("corner_slack_setup_slow.rpt")
        start = text.index("=== corner slow setup\n") + len("=== corner slow setup\n")
        end = text.index("=== corner slow hold")
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(run_flow.parse_sections(text[:start] + text[end:]))


class Constrained(unittest.TestCase):
    def test_async_bounds(self):
        sections = run_flow.parse_sections(case("corner_slack_setup_slow.rpt"))
        bound, slack = run_flow.async_bound(sections, "slow", "wake")
        self.assertAlmostEqual(bound, 5.0, delta=1e-4)
        self.assertAlmostEqual(slack, 4.2746, delta=1e-4)
        bound, slack = run_flow.async_bound(sections, "fast", "bias_ok")
        self.assertAlmostEqual(slack, 4.8088, delta=1e-4)
        # the correlator's inputs: clk_osc into tclk's synchroniser, wake_clr into wake_valid's clear
        bound, slack = run_flow.async_bound(sections, "slow", "clk_osc")
        self.assertAlmostEqual(bound, 5.0, delta=1e-4)
        self.assertAlmostEqual(slack, 3.6703, delta=1e-4)
        bound, slack = run_flow.async_bound(sections, "fast", "wake_clr")
        self.assertAlmostEqual(slack, 4.9356, delta=1e-4)

    def test_async_without_bound_fails(self):
        text = case("corner_slack_setup_slow.rpt")
        start = text.index("=== corner fast async wake max")
        unbounded = text[:start] + text[start:].replace("   5.0000    5.0000   max_delay",
                                                        " 100.0000  100.0000   clock tclk (rise edge)", 1)
        with self.assertRaises(FlowError):
            run_flow.async_bound(run_flow.parse_sections(unbounded), "fast", "wake")

    def test_async_hold_path_fails(self):
        text = case("corner_slack_setup_slow.rpt")
        hold_path = text[text.index("Startpoint: tsi (input port clocked by tclk)"):text.index("=== corner slow async")]
        timed = text.replace("=== corner slow async bias_ok min\nNo paths found.\n",
                             "=== corner slow async bias_ok min\n" + hold_path.replace("tsi", "bias_ok"))
        with self.assertRaises(FlowError):
            run_flow.async_bound(run_flow.parse_sections(timed), "slow", "bias_ok")

    def test_check_setup_not_clean_fails(self):
        text = case("corner_slack_setup_slow.rpt").replace(
            "=== check_setup\n", "=== check_setup\nWarning: There are 2 unconstrained endpoints.\n"
            "  u_sync_bias_ok.meta$_DFF_PN0_/D\n  u_sync_wake.meta$_DFF_PN0_/D\n")
        with self.assertRaises(FlowError):
            run_flow.figure_lines(text, case("route_clean.log"), case("route_clean.json"))


class Route(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(run_flow.route_violations(case("route_clean.log"), case("route_clean.json")), 0)

    def test_last_count_read(self):
        # 0 after the 1st iteration, 3 at the end: the end counts
        self.assertEqual(run_flow.violations_from_log(case("route_left.log")), 3)
        self.assertEqual(run_flow.violations_from_metrics(case("route_left.json")), 3)

    def test_log_and_metrics_disagree_fails(self):
        with self.assertRaises(FlowError):
            run_flow.route_violations(case("route_left.log"), case("route_clean.json"))

    def test_garbled_count_fails(self):
        with self.assertRaises(FlowError):
            run_flow.violations_from_log(case("route_garbled.log"))

    def test_missing_count_fails(self):
        with self.assertRaises(FlowError):
            run_flow.violations_from_metrics(case("route_nokey.json"))
        with self.assertRaises(FlowError):
            run_flow.violations_from_log("[INFO DRT-0194] Start detail routing.\n")
        with self.assertRaises(FlowError):
            run_flow.violations_from_metrics("{not json")


FAKE_MAKEFILE = """\
REP = $(WORK_HOME)/reports/sky130hd/lofter_test/base
LOG = $(WORK_HOME)/logs/sky130hd/lofter_test/base
finish:
\ttest "$(NUM_CORES)" = 1
\ttest "$(FLOW_VARIANT)" = base
\ttest -f "$(DESIGN_CONFIG)"
\ttest "$(FAKE)" != fail
\tmkdir -p $(REP) $(LOG)
\tcp $(CASES)/route_clean.log $(LOG)/5_2_route.log
\tcp $(CASES)/route_clean.json $(LOG)/5_2_route.json
\ttest "$(FAKE)" = no_slack || cp $(CASES)/corner_slack_setup_slow.rpt $(REP)/6_corner_slack.rpt
"""


class Script(unittest.TestCase):
    """The script as the bench runs it, on a stand-in for the flow's Makefile that writes the cases."""

    def run_script(self, fake):
        with tempfile.TemporaryDirectory() as d:
            flow_home = os.path.join(d, "orfs")
            lib_dir = os.path.join(d, "pdk", "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
            os.makedirs(flow_home)
            os.makedirs(lib_dir)
            with open(os.path.join(flow_home, "Makefile"), "w") as f:
                f.write(FAKE_MAKEFILE)
            for lib in ("ss_n40C_1v60", "ff_n40C_1v95"):
                open(os.path.join(lib_dir, f"sky130_fd_sc_hd__{lib}.lib"), "w").close()
            env = dict(os.environ, FLOW_HOME=flow_home, PDK_ROOT=os.path.join(d, "pdk"), CASES=CASES,
                       FAKE=fake, SIGNOFF_DIR=os.path.join(d, "run"))
            done = subprocess.run([sys.executable, os.path.join(FLOW, "run_flow.py")], env=env,
                                  capture_output=True, text=True)
            under = os.path.isfile(os.path.join(d, "run", "orfs", "logs", "sky130hd", "lofter_test", "base",
                                                "5_2_route.log"))
        return done, under

    def test_figures(self):
        done, under = self.run_script("pass")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(under)
        self.assertEqual([l for l in done.stdout.splitlines() if not l.startswith("#")],
                         ["route_violations = 0", "setup_slack_ns = 3.3867", "hold_slack_ns = 0.1123"])

    def test_flow_fails(self):
        done, _ = self.run_script("fail")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)

    def test_report_missing(self):
        done, _ = self.run_script("no_slack")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
