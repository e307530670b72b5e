"""Tests of benches/post_logic_smoke.py on synthetic wrdata tables written into a temporary run folder."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_logic_smoke.py")

VDD = 1.8
NS = 1e-9
US = 1e-6
EDGE = 2 * NS
OUTPUTS = ["tso", "mux_en", "mux_sel0", "mux_sel1"]
NAMES = ["vdd", "rst_n", "tclk", "tcs_n", "tsi", *OUTPUTS, *(f"lg_{name}" for name in OUTPUTS)]
WRITE_AT, READ_AT, T_END = 2 * US, 6 * US, 8 * US
WRITE_END = WRITE_AT + 1.6 * US


def pwl(changes, start_level):
    points = [(0.0, start_level * VDD)]
    level = start_level
    for t, new in sorted(changes):
        if new == level:
            continue
        points += [(t, level * VDD), (t + EDGE, new * VDD)]
        level = new
    return points


def interp(points, t):
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def smoke(count=3, write=0x400E, read_edges=16, mux=None, stuck=(), release=1 * US):
    """Lines of a smoke run: reset until release, a write frame at 2 us, a read frame at 6 us whose tso
    carries {1, 0, 1, 0, count}. mux gives {name: [(t, level)]} to replace the outputs' own behaviour;
    stuck names outputs held at vdd/2 from 4 to 5 us: tso etc. at the port, lg_tso etc. at the logic's side
    of the output buffer (which otherwise equals the port)."""
    clk, cs, si, so = [], [], [], []
    for start, word_in, word_out, edges in ((WRITE_AT, write, 0, 16), (READ_AT, 0x8000, 0xA000 | count, read_edges)):
        cs.append((start, 0))
        for k in range(edges):
            base = start + k * 100 * NS
            clk += [(base + 25 * NS, 1), (base + 75 * NS, 0)]
            at = start if k == 0 else base - 25 * NS
            si.append((at, word_in >> (15 - k) & 1 if k < 16 else 0))
            so.append((at, word_out >> (15 - k) & 1 if k < 16 else 0))
        cs.append((start + edges * 100 * NS, 1))
        si.append((start + edges * 100 * NS, 0))
    own = {"mux_en": [(WRITE_END + 1 * NS, write >> 2 & 1)], "mux_sel1": [(WRITE_END + 1 * NS, write >> 1 & 1)],
           "mux_sel0": [(WRITE_END + 1 * NS, write & 1)]}
    own.update(mux or {})
    lines = {"vdd": [(0.0, VDD)], "rst_n": pwl([(release, 1)], 0), "tclk": pwl(clk, 0), "tcs_n": pwl(cs, 1),
             "tsi": pwl(si, 0), "tso": pwl(so, 0)}
    for name, changes in own.items():
        lines[name] = pwl(changes, 0)
    for name in OUTPUTS:
        lines["lg_" + name] = lines[name]
    for name in stuck:
        pts = lines[name]
        held = [(4 * US, interp(pts, 4 * US)), (4 * US + EDGE, VDD / 2),
                (5 * US, VDD / 2), (5 * US + EDGE, interp(pts, 5 * US + EDGE))]
        lines[name] = [p for p in pts if p[0] < 4 * US] + held + [p for p in pts if p[0] > 5 * US + EDGE]
    grid = sorted({0.0, T_END, *(t for pts in lines.values() for t, _ in pts if t < T_END)}
                  | {i * 10 * NS for i in range(int(T_END / (10 * NS)))})
    rows = []
    for t in grid:
        rows.append(" ".join(f"{t:.12e} {interp(lines[name], t):.9e}" for name in NAMES))
    return "\n".join(rows) + "\n"


def run_post(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "logic_smoke.txt"), "w") as f:
                f.write(text)
        done = subprocess.run([sys.executable, POST], cwd=folder, env=dict(os.environ, SIGNOFF_DIR=folder),
                              capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return done.returncode, figures


class KnownAnswers(unittest.TestCase):
    def test_good_run(self):
        code, figs = run_post(smoke())
        self.assertEqual(code, 0)
        self.assertEqual(figs, {"count": 3, "mux_en_ok": 1, "mux_sel_ok": 1, "unknown_outputs": 0})

    def test_count_six(self):
        self.assertEqual(run_post(smoke(count=6))[1]["count"], 6)

    def test_other_write(self):
        code, figs = run_post(smoke(write=0x4009))   # cnt_en 1, mux_en 0, mux_sel 1
        self.assertEqual((code, figs["mux_en_ok"], figs["mux_sel_ok"]), (0, 1, 1))


class MuxFollows(unittest.TestCase):
    def test_mux_en_never_set(self):
        self.assertEqual(run_post(smoke(mux={"mux_en": []}))[1]["mux_en_ok"], 0)

    def test_mux_en_high_before_the_write(self):
        self.assertEqual(run_post(smoke(mux={"mux_en": [(1.5 * US, 1)]}))[1]["mux_en_ok"], 0)

    def test_mux_en_late(self):
        self.assertEqual(run_post(smoke(mux={"mux_en": [(WRITE_END + 200 * NS, 1)]}))[1]["mux_en_ok"], 0)

    def test_mux_en_drops_later(self):
        changes = [(WRITE_END + 1 * NS, 1), (7 * US, 0)]
        self.assertEqual(run_post(smoke(mux={"mux_en": changes}))[1]["mux_en_ok"], 0)

    def test_mux_sel_bits_swapped(self):
        swapped = {"mux_sel1": [], "mux_sel0": [(WRITE_END + 1 * NS, 1)]}   # 0x400e asks sel 2 = {1, 0}
        code, figs = run_post(smoke(mux=swapped))
        self.assertEqual((figs["mux_en_ok"], figs["mux_sel_ok"]), (1, 0))


class Unknowns(unittest.TestCase):
    def test_one_output_between_rails(self):
        self.assertEqual(run_post(smoke(stuck=["tso"]))[1]["unknown_outputs"], 1)

    def test_unknown_at_the_logic_side_only(self):
        self.assertEqual(run_post(smoke(stuck=["lg_mux_en"]))[1]["unknown_outputs"], 1)

    def test_one_output_at_both_sides_counts_once(self):
        self.assertEqual(run_post(smoke(stuck=["tso", "lg_tso"]))[1]["unknown_outputs"], 1)

    def test_two_outputs_between_rails(self):
        self.assertEqual(run_post(smoke(stuck=["mux_sel1", "mux_en"]))[1]["unknown_outputs"], 2)
        self.assertEqual(run_post(smoke(stuck=["mux_en", "mux_sel1"]))[1]["unknown_outputs"], 2)


class Failures(unittest.TestCase):
    def test_missing_table(self):
        code, figs = run_post(None)
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {})

    def test_garbled_table(self):
        text = smoke().split("\n")
        text[100] = text[100].replace("e", "x", 1)
        code, figs = run_post("\n".join(text))
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {})

    def test_missing_column(self):
        rows = [" ".join(line.split()[:-2]) for line in smoke().splitlines()]
        self.assertNotEqual(run_post("\n".join(rows))[0], 0)

    def test_short_read_frame(self):
        code, figs = run_post(smoke(read_edges=15))
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {})

    def test_no_reset_release(self):
        self.assertNotEqual(run_post(smoke(release=9 * US))[0], 0)

    def test_no_write_frame(self):
        self.assertNotEqual(run_post(smoke(write=0x8000))[0], 0)


if __name__ == "__main__":
    unittest.main()
