"""Tests of benches/logic_bench.py: its log reading on the small logs of tests/cases/logic/, and its compile and
run steps with stand-in iverilog and vvp scripts that replay those logs (so no simulation runs here)."""
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "logic")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic_bench  # noqa: E402
from wrdata import MeasureError  # noqa: E402

TEST_RUN, RESET_RUN, CORR_RUN = logic_bench.RUNS


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class TestParseTestBench(unittest.TestCase):
    def test_clean_log(self):
        got, marked = logic_bench.parse_log(case("test_clean.log"), TEST_RUN)
        self.assertEqual(got, {"failures": 0, "checks": 2365})
        self.assertEqual(marked, [])

    def test_fail_lines_that_match_the_count(self):
        got, marked = logic_bench.parse_log(case("test_fails_match.log"), TEST_RUN)
        self.assertEqual(got, {"failures": 3, "checks": 2365})
        self.assertEqual(len(marked), 3)
        self.assertTrue(marked[0].startswith("# FAIL 4095 wake edges: full, read 1"))
        self.assertTrue(marked[2].startswith("# FAIL write 4000 at full"))

    def test_failing_logs(self):
        # Each must fail, with the reason it names.
        for name, reason in [
            ("test_fails_disagree.log", "failures = 2 beside 3"),    # fewer failures than FAIL lines
            ("test_fail_line_unfigured.log", "failures = 0 beside 1"),    # a FAIL line, failures = 0
            ("test_missing_checks.log", "no 'checks = N' line"),
            ("test_missing_failures.log", "no 'failures = N' line"),
            ("test_figure_twice.log", "failures printed twice"),
            ("test_not_a_number.log", "not a whole number"),
            ("test_negative.log", "not a whole number"),
            ("test_no_end.log", "did not reach its end"),
            ("test_end_twice.log", "a second end line"),
            ("test_figure_after_end.log", "after its end line"),
            ("test_unknown_line.log", "not a figure"),
            ("test_foreign_figure.log", "'unknown_outputs' is not one of"),
            ("test_no_checks.log", "no check was made"),
            ("test_fails_over_checks.log", "exceeds checks"),
            ("test_empty.log", "printed no 'failures = N' line"),
        ]:
            with self.subTest(case=name):
                with self.assertRaises(MeasureError) as cm:
                    logic_bench.parse_log(case(name), TEST_RUN)
                self.assertIn(reason, str(cm.exception))

    def test_reset_log_is_not_a_test_bench_log(self):
        with self.assertRaises(MeasureError):
            logic_bench.parse_log(case("reset_clean.log"), TEST_RUN)


class TestParseResetTest(unittest.TestCase):
    def test_clean_log(self):
        got, marked = logic_bench.parse_log(case("reset_clean.log"), RESET_RUN)
        self.assertEqual(got, {"unknown_outputs": 0, "reset_checks": 888})
        self.assertEqual(marked, [])

    def test_unknown_outputs_that_match_the_count(self):
        got, marked = logic_bench.parse_log(case("reset_unknown.log"), RESET_RUN)
        self.assertEqual(got, {"unknown_outputs": 2, "reset_checks": 888})
        self.assertEqual([m.split()[3] for m in marked], ["mux_en", "mux_sel[1]"])

    def test_failing_logs(self):
        for name, reason in [
            ("reset_disagree.log", "unknown_outputs = 2 beside 1"),
            ("reset_over_outputs.log", "unknown_outputs = 11 of 10 outputs"),
            ("reset_wrong_end.log", "did not reach its end"),
            ("test_clean.log", "'failures' is not one of"),
        ]:
            with self.subTest(case=name):
                with self.assertRaises(MeasureError) as cm:
                    logic_bench.parse_log(case(name), RESET_RUN)
                self.assertIn(reason, str(cm.exception))


CORR_CLEAN = {"corr_sig_runs": 108, "corr_sig_rises": 108, "corr_bad_rises": 0, "corr_1011_rises": 0,
              "corr_manchester_rises": 0, "corr_random_chips": 36000, "corr_random_set_in": 24,
              "corr_random_rises": 24, "corr_random_bound": 24, "corr_event_failures": 0,
              "corr_unknown_outputs": 0, "corr_failures": 0, "corr_checks": 4500231}


class TestParseCorrBench(unittest.TestCase):
    def test_clean_log(self):
        got, marked = logic_bench.parse_log(case("corr_clean.log"), CORR_RUN)
        self.assertEqual(got, CORR_CLEAN)
        # the timeout line is echoed, the setting lines are not
        self.assertEqual(marked, ["# timeout cases: the latch ended running 24 times and stopped 24 times"])

    def test_fail_and_unknown_lines_that_match_the_counts(self):
        got, marked = logic_bench.parse_log(case("corr_fails_match.log"), CORR_RUN)
        self.assertEqual(got, dict(CORR_CLEAN, corr_event_failures=1, corr_unknown_outputs=1, corr_failures=2))
        self.assertEqual(len(marked), 4)
        self.assertTrue(marked[0].startswith("# unknown output: wake_valid"))
        self.assertTrue(marked[2].startswith("# FAIL 880 kHz, skew -1500 ns"))

    def test_failing_logs(self):
        for name, reason in [
            ("corr_unknown_disagree.log", "corr_unknown_outputs = 0 beside 1"),
            ("corr_over_outputs.log", "corr_unknown_outputs = 3 of 2 outputs"),
            ("corr_events_over_failures.log", "corr_event_failures = 2 exceeds corr_failures = 1"),
            ("corr_no_end.log", "did not reach its end"),
            ("corr_no_checks.log", "corr_checks = 0, no check was made"),
            ("corr_missing_bound.log", "no 'corr_random_bound = N' line"),
            ("test_clean.log", "'failures' is not one of"),
            ("reset_clean.log", "'unknown_outputs' is not one of"),
        ]:
            with self.subTest(case=name):
                with self.assertRaises(MeasureError) as cm:
                    logic_bench.parse_log(case(name), CORR_RUN)
                self.assertIn(reason, str(cm.exception))

    def test_corr_log_is_not_a_test_bench_log(self):
        with self.assertRaises(MeasureError) as cm:
            logic_bench.parse_log(case("corr_clean.log"), TEST_RUN)
        self.assertIn("'corr_sig_runs' is not one of", str(cm.exception))


# Stand-ins for the tools: iverilog writes the log to replay into its -o file (the log named by
# LOGIC_CASE_<top>) and warns when LOGIC_WARN is set; vvp prints that log, and exits 3 when LOGIC_VVP_EXIT is set.
FAKE_IVERILOG = """import os, sys
args = sys.argv[1:]
top = args[args.index("-s") + 1]
with open(args[args.index("-o") + 1], "w") as f:
    f.write(os.environ["LOGIC_CASE_" + top])
if os.environ.get("LOGIC_WARN"):
    print("rtl/lofter_test.sv:1: warning: a stand-in warning")
"""
FAKE_VVP = """import os, sys
with open(sys.argv[-1]) as f:
    log = f.read()
with open(log) as f:
    sys.stdout.write(f.read())
sys.exit(3 if os.environ.get("LOGIC_VVP_EXIT") else 0)
"""


class TestBenchSteps(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.out = os.path.join(self.tmp.name, "out")
        self.tools = {}
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
            path = os.path.join(self.tmp.name, name)
            with open(path, "w") as f:
                f.write(f"#!{sys.executable}\n{text}")
            os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
            self.tools[name] = path

    def run_bench(self, test_log, reset_log, corr_log="corr_clean.log", **env):
        values = {"LOGIC_CASE_lofter_test_tb": os.path.join(CASES, test_log),
                  "LOGIC_CASE_lofter_reset_tb": os.path.join(CASES, reset_log),
                  "LOGIC_CASE_lofter_corr_tb": os.path.join(CASES, corr_log), **env}
        with mock.patch.dict(os.environ, values), \
                mock.patch.object(logic_bench, "IVERILOG", self.tools["iverilog"]), \
                mock.patch.object(logic_bench, "VVP", self.tools["vvp"]):
            return logic_bench.bench(logic_bench.ROOT, self.out)

    def test_figures_and_marked_lines_of_the_three_runs(self):
        figures, comments = self.run_bench("test_fails_match.log", "reset_unknown.log", "corr_fails_match.log")
        self.assertEqual(figures[:4], ["failures = 3", "checks = 2365", "unknown_outputs = 2", "reset_checks = 888"])
        self.assertEqual(figures[4:], [f"{k} = {v}" for k, v in dict(
            CORR_CLEAN, corr_event_failures=1, corr_unknown_outputs=1, corr_failures=2).items()])
        self.assertEqual(len(comments), 9)
        self.assertTrue(comments[0].startswith("# FAIL "))
        self.assertTrue(comments[4].startswith("# unknown output: mux_sel[1]"))
        self.assertTrue(comments[5].startswith("# unknown output: wake_valid"))
        self.assertTrue(comments[8].startswith("# timeout cases:"))
        self.assertTrue(os.path.isfile(os.path.join(self.out, "lofter_reset_tb.log")))
        self.assertTrue(os.path.isfile(os.path.join(self.out, "lofter_corr_tb.log")))

    def test_clean_runs(self):
        figures, comments = self.run_bench("test_clean.log", "reset_clean.log")
        self.assertEqual(figures, ["failures = 0", "checks = 2365", "unknown_outputs = 0", "reset_checks = 888"]
                         + [f"{k} = {v}" for k, v in CORR_CLEAN.items()])
        self.assertEqual(comments, ["# timeout cases: the latch ended running 24 times and stopped 24 times"])

    def test_a_bad_log_in_any_run_fails(self):
        with self.assertRaises(MeasureError):
            self.run_bench("test_no_end.log", "reset_clean.log")
        with self.assertRaises(MeasureError):
            self.run_bench("test_clean.log", "reset_disagree.log")
        with self.assertRaises(MeasureError) as cm:
            self.run_bench("test_clean.log", "reset_clean.log", "corr_over_outputs.log")
        self.assertIn("corr_unknown_outputs = 3 of 2 outputs", str(cm.exception))

    def test_compile_warning_fails(self):
        with self.assertRaises(MeasureError) as cm:
            self.run_bench("test_clean.log", "reset_clean.log", LOGIC_WARN="1")
        self.assertIn("warned", str(cm.exception))

    def test_run_exit_fails(self):
        with self.assertRaises(MeasureError) as cm:
            self.run_bench("test_clean.log", "reset_clean.log", LOGIC_VVP_EXIT="1")
        self.assertIn("vvp exited 3", str(cm.exception))

    def test_missing_tool_fails(self):
        with mock.patch.object(logic_bench, "IVERILOG", os.path.join(self.tmp.name, "no_such_iverilog")):
            with self.assertRaises(MeasureError) as cm:
                logic_bench.bench(logic_bench.ROOT, self.out)
        self.assertIn("cannot run", str(cm.exception))

    def test_missing_sources_fail(self):
        with self.assertRaises(MeasureError):
            logic_bench.rtl_sources(self.tmp.name)
        with mock.patch.object(logic_bench, "RUNS", [dict(TEST_RUN, sources=["tb/no_such_tb.sv"])]):
            with self.assertRaises(MeasureError) as cm:
                self.run_bench("test_clean.log", "reset_clean.log")
        self.assertIn("missing source tb/no_such_tb.sv", str(cm.exception))

    def test_rtl_sources_leave_out_the_cosim_wrapper(self):
        names = [os.path.basename(p) for p in logic_bench.rtl_sources(logic_bench.ROOT)]
        self.assertIn("lofter_test.sv", names)
        self.assertIn("lofter_wake_counter.sv", names)
        self.assertIn("lofter_corr.sv", names)
        self.assertNotIn("lofter_test_cosim.sv", names)

    def test_main_prints_no_figure_on_a_failure(self):
        values = {"SIGNOFF_DIR": self.out,
                  "LOGIC_CASE_lofter_test_tb": os.path.join(CASES, "test_clean.log"),
                  "LOGIC_CASE_lofter_reset_tb": os.path.join(CASES, "reset_disagree.log"),
                  "LOGIC_CASE_lofter_corr_tb": os.path.join(CASES, "corr_clean.log")}
        printed = []
        with mock.patch.dict(os.environ, values), \
                mock.patch.object(logic_bench, "IVERILOG", self.tools["iverilog"]), \
                mock.patch.object(logic_bench, "VVP", self.tools["vvp"]), \
                mock.patch("builtins.print", lambda *a, **k: printed.append((a, k))):
            self.assertEqual(logic_bench.main(), 1)
        on_stdout = [a for a, k in printed if k.get("file") is None]
        self.assertEqual(on_stdout, [])


if __name__ == "__main__":
    unittest.main()
