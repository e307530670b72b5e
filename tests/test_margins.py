"""Tests of the row-margin table (scripts/margins.py)."""
import os
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "scripts"))
import margins  # noqa: E402

# the header that signoff writes
HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")


def table(*rows, unit="mV"):
    return HEAD + "".join(f"| {r} | {lim} | {fig} | {unit} | tt | {fig} | {fig} | x |\n" for r, lim, fig in rows)


def margin_cell(text, row):
    for ln in margins.with_margins(text).splitlines():
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[0] == row:
            return cells[3]
    raise AssertionError(row)


class Margins(unittest.TestCase):
    def test_upper_limit(self):
        # 121.65 against at most 130: 8.35 left, 6.423% of the limit
        self.assertEqual(margin_cell(table(("a", "at most 130", "121.65")), "a"), "8.35 mV (6.423% of 130)")

    def test_lower_limit_and_sign(self):
        self.assertEqual(margin_cell(table(("a", "at least 1.26", "1.3")), "a"), "0.04 mV (3.175% of 1.26)")
        # a missed row has a negative margin
        self.assertTrue(margin_cell(table(("a", "at least 5.25", "5.01")), "a").startswith("-0.24 mV"))

    def test_window_takes_the_nearer_limit_in_both_orders(self):
        # nearer the floor
        self.assertEqual(margin_cell(table(("a", "at least 9.5, at most 10.5", "9.9")), "a"), "0.4 mV (4.211% of 9.5)")
        # nearer the ceiling, limits written the other way round
        self.assertEqual(margin_cell(table(("a", "at most 10.5, at least 9.5", "10.4")), "a"),
                         "0.1 mV (0.9524% of 10.5)")

    def test_zero_limit_and_not_measured(self):
        text = table(("a", "at most 0", "0"), ("b", "at most 2", "not measured"))
        self.assertEqual(margin_cell(text, "a"), "0 mV")
        self.assertEqual(margin_cell(text, "b"), "-")

    def test_blank_figure_only_when_not_measured(self):
        blank = HEAD + "| a | at most 2 |  | dB |  |  |  | not measured |\n"
        self.assertEqual(margin_cell(blank, "a"), "-")
        with self.assertRaises(margins.TableError):
            margins.with_margins(HEAD + "| a | at most 2 |  | dB | tt |  |  | met |\n")

    def test_negative_figure_in_db(self):
        self.assertEqual(margin_cell(table(("a", "at most -10", "-34.6"), unit="dB"), "a"), "24.6 dB")
        self.assertEqual(margin_cell(table(("a", "at most -3", "-1"), unit="dB"), "a"), "-2 dB")

    def test_older_header_with_a_figure_column(self):
        text = ("| row | limit | figure (worst) | unit | where | status |\n|---|---|---|---|---|---|\n"
                "| a | at most 130 | 121.65 | uA | tt | met |\n")
        self.assertEqual(margin_cell(text, "a"), "8.35 uA (6.423% of 130)")

    def test_header_is_kept_with_the_margin_after_the_worst_figure(self):
        first = margins.with_margins(table(("a", "at most 1", "0.5"))).splitlines()[0]
        self.assertEqual(first, "| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |")

    def test_garbled_inputs_fail(self):
        for bad in [table(("a", "below 3", "1")), table(("a", "at most 3", "1.2.3")),
                    table(("a", "at least 2, at most 1", "1.5")), "no table here\n",
                    HEAD + "| a | at most 1 | 0.5 |\n",
                    "| Row | Limit | Unit |\n|---|---|---|\n| a | at most 1 | mV |\n"]:
            with self.assertRaises(margins.TableError):
                margins.with_margins(bad)

    def test_missing_file_fails(self):
        script = os.path.join(here, "..", "scripts", "margins.py")
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, script, os.path.join(d, "none.md")], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertIn("margins:", r.stdout)


if __name__ == "__main__":
    unittest.main()


class YieldRows(unittest.TestCase):
    """The yield section: mean, sigma and the distance to each limit in sigma, from values.csv."""

    def write(self, text):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "values.csv")
        with open(p, "w") as f:
            f.write(text)
        return p

    def test_3sigma_bounds_known_answer(self):
        # mean 10, sigma 1: bounds 7 and 13; limits 5.25 and 19 -> 4.75 and 9 sigma
        p = self.write("row,where,value,unit,netlist\n"
                       'y,"ss_cold, 3sigma of 100 samples",7,mV,layout\n'
                       'y,"ss_cold, 3sigma of 100 samples",13,mV,layout\n')
        (line,) = margins.yield_rows({"y": (5.25, 19)}, p)
        self.assertIn("mean 10, sigma 1 over 100 samples", line)
        self.assertIn("4.75 sigma above 5.25", line)
        self.assertIn("9 sigma below 19", line)

    def test_bounds_in_either_order(self):
        for a, b in ((7, 13), (13, 7)):
            p = self.write("row,where,value,unit,netlist\n"
                           f'y,"tt, 3sigma of 40 samples",{a},mV,layout\n'
                           f'y,"tt, 3sigma of 40 samples",{b},mV,layout\n')
            (line,) = margins.yield_rows({"y": (5.25, None)}, p)
            self.assertIn("4.75 sigma above 5.25", line)

    def test_samples_sigma(self):
        # five samples 8, 9, 10, 11, 12: mean 10, sample sigma sqrt(2.5) = 1.581
        rows = "".join(f"z,ss_hot sample {i},{v},mV,layout\n" for i, v in enumerate([12, 8, 10, 9, 11], 1))
        p = self.write("row,where,value,unit,netlist\n" + rows)
        (line,) = margins.yield_rows({"z": (None, 19)}, p)
        self.assertIn("sigma 1.581 over 5 samples", line)
        self.assertIn("5.692 sigma below 19", line)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(margins.TableError):
            margins.yield_rows({"y": (1, 2)}, "/nonexistent/values.csv")
        p = self.write("row,where,value,unit,netlist\n"
                       'y,"tt, 3sigma of 40 samples",seven,mV,layout\n')
        with self.assertRaises(margins.TableError):
            margins.yield_rows({"y": (1, 2)}, p)
        p = self.write("row,where,value,unit,netlist\n"
                       'q,"tt, 3sigma of 40 samples",7,mV,layout\n'
                       'q,"tt, 3sigma of 40 samples",9,mV,layout\n')
        with self.assertRaises(margins.TableError):
            margins.yield_rows({"y": (1, 2)}, p)


class EscapedPipe(unittest.TestCase):
    def test_escaped_pipe_stays_in_its_cell(self):
        text = HEAD + "| own row: Vsd - \\|Vdsat\\| least | at least 50 | 87.25 | mV | ss_cold | 87.25 | 121.31 | met |\n"
        out = margins.with_margins(text).splitlines()[-1]
        cells = margins.split_cells(out)
        self.assertEqual(cells[0], "own row: Vsd - \\|Vdsat\\| least")
        self.assertEqual(cells[3], "37.25 mV (74.5% of 50)")

    def test_unescaped_extra_pipe_fails(self):
        text = HEAD + "| a | b | at least 50 | 87.25 | mV | ss_cold | 87.25 | 121.31 | met |\n"
        with self.assertRaises(margins.TableError):
            margins.with_margins(text)
