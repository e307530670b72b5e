"""Tests of benches/post_servo_loop.py on synthetic complex wrdata tables written into a temporary run folder."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_servo_loop.py")


def freqs():
    """100 Hz to 10 GHz, 20 points a decade, as the bench sweeps."""
    return [1e2 * 10 ** (k / 20) for k in range(161)]


def table(loop, cg=1.2, vdd=1.8, pbl=1.2, rows_from=0):
    rows = []
    for f in freqs()[rows_from:]:
        t = loop(f)
        rows.append(f"{f:.10e} {t.real:.10e} {t.imag:.10e} {f:.10e} {cg:.10e} 0.0 {f:.10e} {vdd:.10e} 0.0 "
                    f"{f:.10e} {pbl:.10e} 0.0")
    return "\n".join(rows) + "\n"


def two_pole(t0=1000.0, f1=2e3, f2=20e6):
    """Unity gain near t0 f1 = 2 MHz; the second pole ten times above it leaves about 84 degrees."""
    return lambda f: t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def three_pole(t0=1000.0, f1=2e3, f2=4e6, f3=4e6):
    """Two poles close above unity gain: little margin, and a -180 degree crossing past it."""
    return lambda f: t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2) * (1 + 1j * f / f3))


class PostServoLoop(unittest.TestCase):
    def run_post(self, text):
        d = tempfile.mkdtemp()
        if text is not None:
            with open(os.path.join(d, "servo_loop.txt"), "w") as f:
                f.write(text)
        p = subprocess.run([sys.executable, POST], cwd=d, env=dict(os.environ, SIGNOFF_DIR=d),
                           capture_output=True, text=True)
        figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M))
        return p.returncode, figs, p.stdout

    def test_known_two_pole(self):
        rc, figs, _ = self.run_post(table(two_pole()))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(figs["loop_gain_db"], 20 * math.log10(1000 / math.hypot(1, 100 / 2e3)), delta=0.01)
        # |T| = 1 where f ~ t0 f1 / sqrt(1 + (f/f2)^2): 1.99 MHz; phase -90 - atan(f/f2) = -95.7
        self.assertAlmostEqual(figs["unity_freq_mhz"], 1.99, delta=0.03)
        self.assertAlmostEqual(figs["phase_margin_deg"], 84.3, delta=0.5)
        self.assertNotIn("gain_margin_db", figs)

    def test_three_pole_small_margin_and_gain_margin(self):
        rc, figs, _ = self.run_post(table(three_pole()))
        self.assertEqual(rc, 0)
        # unity near 1.43 MHz: phase -90 - 2 atan(0.36) = -129.6 -> about 50 degrees
        self.assertLess(figs["phase_margin_deg"], 60)
        self.assertGreater(figs["phase_margin_deg"], 40)
        # -180 at f2 = 4 MHz, where |T| = 1000 * 2e3 / 4e6 / 2 = 0.25: 12 dB
        self.assertAlmostEqual(figs["gain_margin_db"], 12.0, delta=0.3)

    def test_inverted_loop_fails(self):
        # a positive-feedback loop of the same shape: its return ratio is negative at low frequency
        rc, figs, out = self.run_post(table(lambda f: -two_pole()(f)))
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")

    def test_no_loop_gain_fails(self):
        rc, figs, out = self.run_post(table(lambda f: 0.5 / (1 + 1j * f / 1e6)))
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")

    def test_servo_not_holding_fails(self):
        for cg in (0.1, 1.75):
            rc, _, out = self.run_post(table(two_pole(), cg=cg))
            self.assertNotEqual(rc, 0)
            self.assertEqual(out, "")

    def test_never_unity_fails(self):
        rc, _, out = self.run_post(table(lambda f: 1e9 / (1 + 1j * f / 1e3)))
        self.assertNotEqual(rc, 0)

    def test_missing_and_garbled_fail(self):
        rc, _, out = self.run_post(None)
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")
        rc, _, out = self.run_post(table(two_pole()).replace("e+0", "x+0", 3))
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")


sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import servo_loop  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CELL = """* a cell
.subckt lofter_front vdd vss a b
XMPL_1 cg pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
XCPB pbl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMQB pbl cref qt vss sky130_fd_pr__nfet_01v8 w=4 l=2
XMPO pbl pe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
.ends lofter_front
"""


class OpenLoop(unittest.TestCase):
    def test_drains_moved_and_ports_added(self):
        got = servo_loop.open_loop(CELL)
        self.assertIn(".subckt lofter_front_open vdd vss a b pbo pbl", got)
        self.assertIn("XMQB pbo cref qt vss", got)
        self.assertIn("XMPO pbo pe vdd vdd", got)
        # the loads stay on pbl
        self.assertIn("XMPL_1 cg pbl vdd vdd", got)
        self.assertIn("XCPB pbl vdd", got)
        self.assertIn(".ends lofter_front_open", got)

    def test_the_real_cell_opens(self):
        with open(servo_loop.CELL) as f:
            got = servo_loop.open_loop(f.read())
        drains = [ln.split()[0] for ln in got.split("\n") if ln.startswith("X") and ln.split()[1] == "pbo"]
        self.assertEqual(sorted(drains), ["XMPO", "XMQB"])

    def test_missing_doubled_or_wrong_drain_fails(self):
        for bad in (CELL.replace("XMPO pbl", "* XMPO pbl"),
                    CELL.replace("XMQB pbl cref", "XMQB pbl cref qt vss x\nXMQB pbl cref"),
                    CELL.replace("XMQB pbl cref", "XMQB cref pbl"),
                    CELL.replace("lofter_front", "lofter_x")):
            with self.assertRaises(MeasureError):
                servo_loop.open_loop(bad)
