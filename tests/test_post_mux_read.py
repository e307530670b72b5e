"""Tests of benches/post_mux_read.py on synthetic wrdata tables written into a temporary run folder.

The synthetic run follows the bench's timeline (en at 10 us; sel 0, 1, 2, 3 from 10, 160, 240 and 320 us; the
relay closed from 330 to 400 us; sel 0 at 410 us; en low at 440 us; end at 490 us) on a 0.5 us grid, with
known levels on com and f and known kicks on a0, a1, a2 and f.
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post_mux_read.py")

US = 1e-6
VDD = 1.8
A0, A1, A2, VG = 0.75, 0.76, 0.9, 1.1
SHIFT = 0.49           # the followers' level shift
GAIN = 0.98            # the followers' gain: a read of a difference is 2% short
COM_FORCE = VG + 0.015


def code_at(t):
    if t < 10 * US or t >= 440 * US:
        return None
    if t < 160 * US or t >= 410 * US:
        return 0
    if t < 240 * US:
        return 1
    if t < 320 * US:
        return 2
    return 3


def synth(kicks=None, force_offset=0.2e-3, missing_code=None, relay=(330 * US, 400 * US), gain=GAIN):
    """kicks: {name: [(time, volts)]}, each a 1 us bump on that node."""
    kicks = kicks or {}
    t = [k * 0.5 * US for k in range(int(490 / 0.5) + 1)]
    cols = {n: [] for n in ("a0", "a1", "a2", "f", "vg_det", "com", "en", "sel0", "sel1", "relay", "i_mux",
                            "i_ib")}
    com = 0.0
    for ti in t:
        code = code_at(ti)
        if code == missing_code:
            code = 0 if code is not None else None
        closed = relay[0] <= ti < relay[1]
        level = {"a0": A0, "a1": A1, "a2": A2, "f": VG}
        for name, events in kicks.items():
            for te, v in events:
                if te <= ti < te + US:
                    level[name] += v
        if code is not None and code < 3:
            src = (A0, A1, A2)[code]
            com = SHIFT + A0 + gain * (src - A0)
        elif code == 3:
            if closed:
                com = COM_FORCE
                level["f"] = COM_FORCE - force_offset
            else:
                level["f"] = com
        for name in ("a0", "a1", "a2", "f"):
            cols[name].append(level[name])
        cols["vg_det"].append(VG)
        cols["com"].append(com)
        cols["en"].append(VDD if code is not None else 0.0)
        cols["sel0"].append(VDD if code in (1, 3) else 0.0)
        cols["sel1"].append(VDD if code in (2, 3) else 0.0)
        cols["relay"].append(1.0 if closed else 0.0)
        cols["i_mux"].append((4.2e-6 if code is not None else 0.0))
        cols["i_ib"].append(1.0e-6)
    return t, cols


def text_of(t, cols):
    names = ["a0", "a1", "a2", "f", "vg_det", "com", "en", "sel0", "sel1", "relay", "i_mux", "i_ib"]
    return "".join(" ".join(f"{ti:.9e} {cols[n][k]:.9e}" for n in names) + "\n" for k, ti in enumerate(t))


class PostMuxRead(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "mux_read.txt"), "w") as f:
                    f.write(text)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            done = subprocess.run([sys.executable, POST], cwd=folder, env=env, capture_output=True, text=True)
        figs = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figs[name.strip()] = float(value)
        return done.returncode, figs, done.stderr

    def test_known_reads(self):
        rc, f, err = self.run_post(text_of(*synth()))
        self.assertEqual(rc, 0, err)
        # (com0 - com1) = 0.98 x (-10 mV): 0.2 mV short of a0 - a1.
        self.assertAlmostEqual(f["read_error_mv"], 0.2, delta=0.005)
        self.assertAlmostEqual(f["force_error_mv"], 0.2, delta=0.005)
        self.assertAlmostEqual(f["read_a2_error_mv"], 0.02 * 150, delta=0.01)
        self.assertAlmostEqual(f["kick_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(f["mux_idd_off_ua"], 1.0, delta=0.01)
        self.assertAlmostEqual(f["mux_idd_on_ua"], 5.2, delta=0.01)

    def test_read_error_scales(self):
        rc, f, err = self.run_post(text_of(*synth(gain=0.96, force_offset=0.4e-3)))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["read_error_mv"], 0.4, delta=0.005)
        self.assertAlmostEqual(f["force_error_mv"], 0.4, delta=0.005)

    def test_largest_kick_in_both_orders(self):
        for k0, k1 in ((0.05e-3, -0.08e-3), (-0.08e-3, 0.05e-3)):
            kicks = {"a0": [(20 * US, k0)], "a1": [(445 * US, k1)]}
            rc, f, err = self.run_post(text_of(*synth(kicks=kicks)))
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(f["kick_mv"], 0.08, delta=1e-4)

    def test_kicks_on_a2_and_f(self):
        # f moves by design while forced (not a kick); a bump on f after the force selection is one.
        kicks = {"a2": [(200 * US, 0.3e-3)], "f": [(100 * US, -0.02e-3), (350 * US, 5e-3)]}
        rc, f, err = self.run_post(text_of(*synth(kicks=kicks)))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["kick_a2_mv"], 0.3, delta=1e-4)
        self.assertAlmostEqual(f["kick_f_mv"], 0.02, delta=1e-4)

    def test_force_span_left_out_of_kick(self):
        # The force moves det_out and rep_out by design: a 2 mV move of a0 in code 3 and one of 0.5 mV on a1
        # within SETTLE after it are no kick; 0.05 mV on a1 after that is.
        kicks = {"a0": [(350 * US, 2e-3)], "a1": [(415 * US, 0.5e-3), (425 * US, 0.05e-3)],
                 "a2": [(360 * US, 0.4e-3)]}
        rc, f, err = self.run_post(text_of(*synth(kicks=kicks)))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["kick_mv"], 0.05, delta=1e-4)
        self.assertAlmostEqual(f["kick_a2_mv"], 0.0, delta=1e-6)

    def test_f_is_read_against_vg_det(self):
        # vg_det and f moving together by 0.1 mV is no kick on f; f alone moving 0.03 mV is.
        t, cols = synth(kicks={"f": [(100 * US, 0.1e-3), (450 * US, 0.03e-3)]})
        cols["vg_det"] = [v + (0.1e-3 if 100 * US <= ti < 101 * US else 0.0) for ti, v in zip(t, cols["vg_det"])]
        rc, f, err = self.run_post(text_of(t, cols))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(f["kick_f_mv"], 0.03, delta=1e-4)

    def test_missing_selection_fails(self):
        rc, _, _ = self.run_post(text_of(*synth(missing_code=2)))
        self.assertNotEqual(rc, 0)

    def test_relay_never_closed_fails(self):
        rc, _, _ = self.run_post(text_of(*synth(relay=(0, 0))))
        self.assertNotEqual(rc, 0)

    def test_missing_file_fails(self):
        rc, _, _ = self.run_post(None)
        self.assertNotEqual(rc, 0)

    def test_garbled_line_fails(self):
        lines = text_of(*synth()).split("\n")
        lines[50] = lines[50].replace("e", "#", 2)
        rc, _, _ = self.run_post("\n".join(lines))
        self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
