"""Tests of benches/frames.py (test-port frame decoding) and of its agreement with benches/gen_tester.py."""
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from wrdata import MeasureError  # noqa: E402
import frames  # noqa: E402
import gen_tester  # noqa: E402

VDD = 1.8
VTH = VDD / 2
NS = 1e-9
EDGE = 2 * NS


def pwl(changes, start_level):
    """Breakpoints [(t, v)] of a 0/VDD line from level changes [(t, level)], with EDGE-long ramps."""
    points = [(0.0, start_level * VDD)]
    level = start_level
    for t, new in sorted(changes):
        if new == level:
            continue
        points += [(t, level * VDD), (t + EDGE, new * VDD)]
        level = new
    return points


def table(lines, t_end):
    """Sample every line at the union of all breakpoints: (times, {name: values})."""
    grid = sorted({0.0, t_end, *(t for pts in lines.values() for t, _ in pts if t < t_end)})
    out = {}
    for name, pts in lines.items():
        ts = [t for t, _ in pts] + [t_end + 1.0]
        vs = [v for _, v in pts] + [pts[-1][1]]
        out[name] = [frames.value_at(ts, vs, t) for t in grid]
    return grid, out


def port(frame_list, t_end, shift_at=75 * NS):
    """tclk, tcs_n, tsi and tso of frames [(start s, tsi word, tso word, edges)]: tclk rises 25 ns and falls
    75 ns into each 100 ns period of a frame; tsi and tso move at shift_at into the period before each bit."""
    clk, cs, si, so = [], [], [], []
    for start, word_in, word_out, edges in frame_list:
        cs.append((start, 0))
        for k in range(edges):
            base = start + k * 100 * NS
            clk += [(base + 25 * NS, 1), (base + 75 * NS, 0)]
            at = start if k == 0 else start + (k - 1) * 100 * NS + shift_at
            bit = 15 - k
            si.append((at, word_in >> bit & 1 if bit >= 0 else 0))
            so.append((at, word_out >> bit & 1 if bit >= 0 else 0))
        end = start + edges * 100 * NS
        cs.append((end, 1))
        si.append((end, 0))
    return table({"tclk": pwl(clk, 0), "tcs_n": pwl(cs, 1), "tsi": pwl(si, 0), "tso": pwl(so, 0)}, t_end)


def decode(times, w, **kw):
    return frames.decode_read_frame(times, w["tclk"], w["tcs_n"], w["tso"], VTH, **kw)


class KnownWords(unittest.TestCase):
    def test_known_word(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 16)], 4e-6)
        word = decode(times, w)
        self.assertEqual(word, 0xA003)
        self.assertEqual(frames.count_from_frame(word), 3)

    def test_msb_first(self):
        times, w = port([(1e-6, 0x8000, 0xC002, 16)], 4e-6)
        self.assertEqual(decode(times, w), 0xC002)   # LSB first would give 0x4003

    def test_rising_edge_not_falling(self):
        # tso moves in the middle of the high phase: the rising edges see the word, the falling edges see
        # it one bit early (shifted left), so only a decoder on the rising edge returns the word.
        times, w = port([(1e-6, 0x8000, 0xA5C3, 16)], 4e-6, shift_at=50 * NS)
        self.assertEqual(decode(times, w), 0xA5C3)

    def test_count_is_low_twelve_bits(self):
        self.assertEqual(frames.count_from_frame(0xA006), 6)
        self.assertEqual(frames.count_from_frame(0x8FFF), 4095)
        self.assertEqual(frames.frame_fields(0xE001),
                         {"bias_ok": 1, "wake": 1, "cnt_en": 1, "wake_valid": 0, "count": 1})
        self.assertEqual(frames.frame_fields(0x2000),
                         {"bias_ok": 0, "wake": 0, "cnt_en": 1, "wake_valid": 0, "count": 0})
        self.assertEqual(frames.frame_fields(0x1800),
                         {"bias_ok": 0, "wake": 0, "cnt_en": 0, "wake_valid": 1, "count": 0x800})


class WhichFrame(unittest.TestCase):
    def setUp(self):
        self.times, self.w = port([(1e-6, 0x400E, 0x0001, 16), (3e-6, 0x8000, 0xA003, 16)], 6e-6)

    def test_by_tsi_command(self):
        self.assertEqual(decode(self.times, self.w, tsi=self.w["tsi"]), 0xA003)

    def test_first_frame_without_tsi(self):
        self.assertEqual(decode(self.times, self.w), 0x0001)

    def test_start_time(self):
        self.assertEqual(decode(self.times, self.w, start=2e-6), 0xA003)

    def test_write_frames(self):
        taken = frames.write_frames(self.times, self.w["tclk"], self.w["tcs_n"], self.w["tsi"], VTH)
        self.assertEqual(len(taken), 1)
        end, word = taken[0]
        self.assertEqual(word, 0x400E)
        self.assertAlmostEqual(end, 2.6e-6, delta=2 * NS)

    def test_short_and_long_writes_not_taken(self):
        times, w = port([(1e-6, 0x4004, 0, 15), (3e-6, 0x4004, 0, 17), (5e-6, 0x4008, 0, 16)], 8e-6)
        taken = frames.write_frames(times, w["tclk"], w["tcs_n"], w["tsi"], VTH)
        self.assertEqual([word for _, word in taken], [0x4008])


class Failures(unittest.TestCase):
    def test_short_frame(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 15)], 4e-6)
        with self.assertRaises(MeasureError):
            decode(times, w)

    def test_long_frame(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 17)], 4e-6)
        with self.assertRaises(MeasureError):
            decode(times, w)

    def test_no_frame(self):
        times, w = port([], 4e-6)
        with self.assertRaises(MeasureError):
            decode(times, w)

    def test_no_read_frame(self):
        times, w = port([(1e-6, 0x400E, 0, 16)], 4e-6)
        with self.assertRaises(MeasureError):
            decode(times, w, tsi=w["tsi"])

    def test_frame_open_at_end(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 16)], 2e-6)
        with self.assertRaises(MeasureError):
            decode(times, w)

    def test_undecidable_level(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 16)], 4e-6)
        w["tso"] = [min(v, VTH) for v in w["tso"]]   # highs stuck at the threshold
        with self.assertRaises(MeasureError):
            decode(times, w)

    def test_garbage(self):
        times, w = port([(1e-6, 0x8000, 0xA003, 16)], 4e-6)
        bad_nan = dict(w, tso=[math.nan] + w["tso"][1:])
        bad_len = dict(w, tso=w["tso"][:-1])
        cases = [
            (times, bad_nan, VTH), (times, bad_len, VTH), (list(reversed(times)), w, VTH),
            (times, w, 0.0), (times, w, -0.9), (times, w, math.nan), (times[:1], {k: v[:1] for k, v in w.items()}, VTH),
            (times, dict(w, tso=["1.8"] * len(times)), VTH),
        ]
        for t, ww, vth in cases:
            with self.assertRaises(MeasureError):
                frames.decode_read_frame(t, ww["tclk"], ww["tcs_n"], ww["tso"], vth)

    def test_frame_word_checks(self):
        for word in (-1, 0x10000, 3.0, "0x1000"):
            with self.assertRaises(MeasureError):
                frames.count_from_frame(word)


class AgainstGenerator(unittest.TestCase):
    """The tester's generated drive, decoded as the port reads it, gives back the words asked for."""

    def lines(self, name, **change):
        cfg = dict(gen_tester.TIMELINES[name], **change)
        built = {line.name: [(t * 1e-12, v * VDD) for t, v in line.points] for line in gen_tester.build(cfg)}
        return table(built, 80e-6)

    def test_burst(self):
        times, w = self.lines("burst")
        found = frames.frames(times, w["tclk"], w["tcs_n"], VTH)
        self.assertEqual(len(found), 2)
        self.assertEqual([len(edges) for _, _, edges in found], [16, 16])
        words = [frames.word_of(times, w["tsi"], edges, VTH) for _, _, edges in found]
        self.assertEqual(words, [0x4198, 0x8000])
        self.assertAlmostEqual(found[0][0], 20.001e-6, delta=1e-9)
        self.assertAlmostEqual(found[1][1], 71.601e-6, delta=1e-9)

    def test_signature_trim_from_param(self):
        # the trim field's bits are expressions of the deck's trim: evaluated for two codes, the frame decodes
        # to the write word with that code in [7:4]
        cfg = gen_tester.TIMELINES["signature"]
        for trim in (14, 9):
            built = {}
            for line in gen_tester.build(cfg):
                pts = []
                for t, v in line.points:
                    if isinstance(v, str):
                        v = eval(v, {"floor": math.floor, "trim": trim})
                    pts.append((t * 1e-12, v * VDD))
                built[line.name] = pts
            times, w = table(built, 25e-6)
            found = frames.frames(times, w["tclk"], w["tcs_n"], VTH)
            words = [frames.word_of(times, w["tsi"], edges, VTH) for _, _, edges in found]
            self.assertEqual(words, [0x4100 | trim << 4])
        text = gen_tester.render("signature", cfg, "test")
        self.assertIn("{vdd*(floor(trim/8)-2*floor(trim/16))}", text)

    def test_trim_param_refuses_a_word_with_trim_bits(self):
        with self.assertRaises(gen_tester.TimelineError):
            gen_tester.build(dict(gen_tester.TIMELINES["signature"], write_word=0x4198))

    def test_burst_bbsel(self):
        cfg = gen_tester.TIMELINES["burst_bbsel"]
        built = {line.name: [(t * 1e-12, v * VDD) for t, v in line.points] for line in gen_tester.build(cfg)}
        times, w = table(built, 155e-6)
        found = frames.frames(times, w["tclk"], w["tcs_n"], VTH)
        self.assertEqual([len(edges) for _, _, edges in found], [16, 16])
        words = [frames.word_of(times, w["tsi"], edges, VTH) for _, _, edges in found]
        self.assertEqual(words, [0x419E, 0x8000])
        self.assertAlmostEqual(found[0][0], 20.001e-6, delta=1e-9)
        self.assertAlmostEqual(found[1][1], 146.601e-6, delta=1e-9)
        # 1 MHz between the frames: one rising edge a microsecond from 22 to 144 us
        slow = [t for t in frames.crossings(times, w["tclk"], VTH, rising=True) if 22e-6 <= t < 144e-6]
        self.assertEqual(len(slow), 122)

    def test_quiet_and_a_changed_word(self):
        times, w = self.lines("quiet")
        taken = frames.write_frames(times, w["tclk"], w["tcs_n"], w["tsi"], VTH)
        self.assertEqual([word for _, word in taken], [0x4007])
        times, w = self.lines("smoke", write_word=0x4005)
        taken = frames.write_frames(times, w["tclk"], w["tcs_n"], w["tsi"], VTH)
        self.assertEqual([word for _, word in taken], [0x4005])

    def test_generator_refuses_bad_framing(self):
        for change in ({"write_at": 20.05}, {"write_at": 75.0}, {"read_at": 20.5},
                       {"write_at": 11.0, "clock_start": 10.0}, {"write_word": 0x10000}):
            with self.assertRaises(gen_tester.TimelineError):
                gen_tester.build(dict(gen_tester.TIMELINES["burst"], **change))


if __name__ == "__main__":
    unittest.main()
