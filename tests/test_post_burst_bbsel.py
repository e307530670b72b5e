"""Tests of the burst_bbsel measurement (benches/post_burst_bbsel.py) on synthetic waveforms with known answers."""
import os
import tempfile
import unittest

from posthelp import figures, run_script, write_table
import gen_tester
import post_burst
import post_burst_bbsel
from wrdata import MeasureError

VDD = 1.8
DT = 10e-9
T_END = 147e-6
TB, TBIT = 100e-6, 10e-6
WRITE_AT, READ_AT = 20e-6, 145e-6
BB_IDLE, BB_HIGH = 0.28, 1.08     # bb out idle and in a received 1 (V)


def port_waves(times, word_out, write_word=0x400E):
    """tclk (10 MHz from 19 to 151 us), tcs_n, tsi and tso of the write frame and the read frame."""
    tclk, tcs, tsi, tso = [], [], [], []
    for t in times:
        clk = 0.0
        if 19e-6 <= t <= 151e-6:
            ph = (t - 19e-6) % 100e-9
            clk = VDD if 25e-9 <= ph < 75e-9 else 0.0
        cs, di, do = VDD, 0.0, 0.0
        for start, word, is_read in ((WRITE_AT, write_word, False), (READ_AT, 0x8000, True)):
            if start <= t < start + 1.6e-6:
                cs = 0.0
                k = int((t - start) / 100e-9)
                di = VDD * ((word >> (15 - k)) & 1)
                if is_read:
                    do = VDD * ((word_out >> (15 - k)) & 1)
        tclk.append(clk)
        tcs.append(cs)
        tsi.append(di)
        tso.append(do)
    return tclk, tcs, tsi, tso


def case(folder, wake_bits=(1, 0, 1, 1), count=2, late=1e-6, en=1, code=2, change_at=None, en_level=None,
         offset=0.5, follow=0.6, tb_sent=TB, columns=None, garble=False):
    """A run with the mux at (en, code) from 22 us, switching to code 0 at change_at if given; atest at bb out
    + offset before the burst, moving follow times bb out's move; wake rising late after each received 1."""
    n = int(T_END / DT) + 1
    times = [k * DT for k in range(n)]
    env = [1.0 if tb_sent <= t < tb_sent + 4 * TBIT and (1, 0, 1, 1)[int((t - tb_sent) / TBIT)] else 0.0
           for t in times]
    wake, bb, atest, men, ms0, ms1, dd = [], [], [], [], [], [], []
    for t in times:
        k = int((t - TB - late) / TBIT)
        on = t >= TB + late and 0 <= k < 4 and wake_bits[k]
        wake.append(VDD if on else 0.0)
        b = BB_HIGH if on else BB_IDLE
        bb.append(b)
        atest.append(BB_IDLE + offset + follow * (b - BB_IDLE))
        c = code if change_at is None or t < change_at else 0
        e = en if t >= 22e-6 else 0
        men.append(en_level if en_level is not None and t >= 22e-6 else VDD * e)
        ms0.append(VDD * (c & 1) if t >= 22e-6 else 0.0)
        ms1.append(VDD * (c >> 1 & 1) if t >= 22e-6 else 0.0)
        dd.append(0.004 if TB + 1e-6 <= t < TB + TBIT else -0.010)
    tclk, tcs, tsi, tso = port_waves(times, 0xA000 | (1 << 13) | count)
    valid = [0.0] * n
    osc_en = [VDD if t >= TB + late else 0.0 for t in times]
    cols = [[VDD] * n, wake, tclk, tcs, tsi, tso, env, dd, valid, osc_en, men, ms0, ms1, atest, bb]
    write_table(os.path.join(folder, "burst_bbsel.txt"), times, cols[:columns])
    if garble:
        with open(os.path.join(folder, "burst_bbsel.txt"), "a") as f:
            f.write("0.1 1 0.1 nope\n")


class PostBurstBbsel(unittest.TestCase):
    def run_case(self, **kw):
        with tempfile.TemporaryDirectory() as d:
            case(d, **kw)
            return figures(post_burst_bbsel, d)

    def refuses(self, **kw):
        with tempfile.TemporaryDirectory() as d:
            case(d, **kw)
            with self.assertRaises(MeasureError):
                figures(post_burst_bbsel, d)

    def test_clean_burst(self):
        got = self.run_case()
        self.assertEqual((got["bit_errors"], got["count"], got["count_error"]), (0, 2, 0))
        self.assertEqual((got["mux_en"], got["mux_sel"]), (1, 2))
        self.assertAlmostEqual(got["atest_over_bb_v"], 0.5, delta=1e-4)
        self.assertAlmostEqual(got["atest_follow"], 0.6, delta=1e-3)
        self.assertAlmostEqual(got["wake_delay_us"], 1.0, delta=0.02)
        self.assertAlmostEqual(got["det_swing_mv"], 14.0, delta=0.01)

    def test_late_wake_is_timed(self):
        # wake late, as the design review found it with the pad on bb out (5 us): every bit still reads right
        got = self.run_case(late=6e-6)
        self.assertEqual(got["bit_errors"], 0)
        self.assertAlmostEqual(got["wake_delay_us"], 6.0, delta=0.02)

    def test_follow_ratio_known(self):
        self.assertAlmostEqual(self.run_case(follow=1.0)["atest_follow"], 1.0, delta=1e-3)
        self.assertAlmostEqual(self.run_case(follow=0.3)["atest_follow"], 0.3, delta=1e-3)

    def test_no_wake_in_first_bit(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, wake_bits=(0, 0, 1, 1))
            r = run_script("post_burst_bbsel.py", d)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("bit_errors = 1", r.stdout)
        self.assertNotIn("wake_delay_us =", r.stdout)
        self.assertNotIn("atest_follow =", r.stdout)

    def test_bit_and_count_errors(self):
        got = self.run_case(wake_bits=(1, 1, 1, 0))
        self.assertEqual(got["bit_errors"], 2)
        for count, err in ((4, 2), (1, 1)):
            got = self.run_case(count=count)
            self.assertEqual((got["count"], got["count_error"]), (count, err))

    def test_mux_off_refuses(self):
        self.refuses(en=0)

    def test_other_channels_refuse(self):
        for code in (0, 1, 3):
            self.refuses(code=code)

    def test_channel_change_in_burst_refuses(self):
        self.refuses(change_at=TB + 2.5 * TBIT)

    def test_channel_change_after_burst_taken(self):
        got = self.run_case(change_at=TB + 4 * TBIT + 1e-6)
        self.assertEqual(got["mux_sel"], 2)

    def test_undecided_enable_refuses(self):
        self.refuses(en_level=VDD / 2)

    def test_atest_not_driven_refuses(self):
        # follower unpowered: atest drained to 0.09 V, below bb out; another reading, far above it
        self.refuses(offset=0.09 - BB_IDLE)
        self.refuses(offset=1.2)

    def test_burst_elsewhere_refuses(self):
        self.refuses(tb_sent=25e-6)

    def test_burst_table_refuses(self):
        self.refuses(columns=8)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            case(d, garble=True)
            r = run_script("post_burst_bbsel.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("bit_errors =", r.stdout)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script("post_burst_bbsel.py", d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("bit_errors =", r.stdout)


class AgainstTimeline(unittest.TestCase):
    def test_read_frame_as_far_after_the_burst_as_in_burst(self):
        bbsel, burst = gen_tester.TIMELINES["burst_bbsel"], gen_tester.TIMELINES["burst"]
        self.assertAlmostEqual(bbsel["read_at"] - post_burst_bbsel.TB * 1e6,
                               burst["read_at"] - post_burst.TB * 1e6, places=9)
        self.assertEqual(bbsel["write_word"], 0x419E)
        self.assertEqual(bbsel["write_word"] & 0xF, 0b1110)   # cnt_en 1, mux_en 1, mux_sel 2
        self.assertLessEqual(bbsel["slow"][0], post_burst_bbsel.TB * 1e6)
        self.assertGreaterEqual(bbsel["slow"][1], post_burst_bbsel.TB * 1e6 + 4 * TBIT * 1e6)


if __name__ == "__main__":
    unittest.main()
