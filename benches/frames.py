"""Decode the test port's 16-bit frames from sampled waveforms, as the tester reads them.

A frame is an interval with tcs_n below the threshold; its bits are the levels of a data line (tso, or tsi
for the frame in) at the rising tclk crossings inside it, MSB first. The frame out is
{bias_ok, wake, cnt_en, wake_valid, count[11:0]}; the benches that read frames here run with the correlator's
mode off, where wake_valid is 0, so bit 12 must be 0. Levels are taken by linear interpolation at each crossing and
must be clearly on one side: below 0.6 vth is 0, above 1.4 vth is 1 (with vth at half the supply: 30% and
70% of it), anything between cannot be decided and raises MeasureError. So does a missing frame, a frame
of other than 16 rising edges, or input that is not a set of equal-length finite series on rising times.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError  # noqa: E402

FRAME_BITS = 16
LOW_SHARE = 0.6    # of vth: at most this is a clear 0
HIGH_SHARE = 1.4   # of vth: at least this is a clear 1
CMD_WRITE = 0b01
CMD_READ = 0b10


def _check(times, series, vth):
    if not (isinstance(vth, (int, float)) and math.isfinite(vth) and vth > 0):
        raise MeasureError(f"threshold {vth!r} is not a positive number")
    n = len(times)
    if n < 2:
        raise MeasureError("fewer than two samples")
    for name, values in series.items():
        if len(values) != n:
            raise MeasureError(f"{name} has {len(values)} samples where the time axis has {n}")
    for name, values in [("time", times), *series.items()]:
        for v in values:
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise MeasureError(f"{name} holds {v!r}, not a finite number")
    for a, b in zip(times, times[1:]):
        if b < a:
            raise MeasureError(f"time runs backwards at {b:g} s")


def crossings(times, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        up = a < level <= b
        down = a >= level > b
        if (rising and up) or (not rising and down):
            t0, t1 = times[i - 1], times[i]
            found.append(t0 + (t1 - t0) * (level - a) / (b - a))
    return found


def value_at(times, values, t):
    """values at time t by linear interpolation (t within the sampled span)."""
    if not times[0] <= t <= times[-1]:
        raise MeasureError(f"{t:g} s lies outside the samples")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def level_at(times, values, t, vth, what="line"):
    v = value_at(times, values, t)
    if v <= LOW_SHARE * vth:
        return 0
    if v >= HIGH_SHARE * vth:
        return 1
    raise MeasureError(f"{what} is {v:.3g} V at {t:g} s: neither level (threshold {vth:.3g} V)")


def frames(times, tclk, tcs_n, vth):
    """Complete frames: [(start, end, [rising tclk times inside])]. A frame open at either end is left out."""
    _check(times, {"tclk": tclk, "tcs_n": tcs_n}, vth)
    falls = crossings(times, tcs_n, vth, rising=False)
    rises = crossings(times, tcs_n, vth, rising=True)
    edges = crossings(times, tclk, vth, rising=True)
    found = []
    for start in falls:
        later = [t for t in rises if t > start]
        if not later:
            break
        end = later[0]
        found.append((start, end, [t for t in edges if start < t < end]))
    return found


def word_of(times, line, edges, vth, what="line"):
    """The bits of line at the given edges, MSB first."""
    word = 0
    for t in edges:
        word = (word << 1) | level_at(times, line, t, vth, what)
    return word


def decode_read_frame(times, tclk, tcs_n, tso, vth, tsi=None, start=0.0):
    """The 16-bit word on tso in the first read frame that starts at or after start (seconds).

    With tsi, the read frame is the first whose command bits on tsi are 10; without it, the first frame.
    """
    series = {"tso": tso} if tsi is None else {"tso": tso, "tsi": tsi}
    _check(times, series, vth)
    chosen = None
    for begin, end, edges in frames(times, tclk, tcs_n, vth):
        if begin < start:
            continue
        if tsi is None:
            chosen = (begin, edges)
            break
        if len(edges) >= 2 and word_of(times, tsi, edges[:2], vth, "tsi") == CMD_READ:
            chosen = (begin, edges)
            break
    if chosen is None:
        raise MeasureError("no complete read frame" + (f" after {start:g} s" if start else ""))
    begin, edges = chosen
    if len(edges) != FRAME_BITS:
        raise MeasureError(f"the read frame at {begin:g} s has {len(edges)} rising tclk edges, not {FRAME_BITS}")
    return word_of(times, tso, edges, vth, "tso")


def write_frames(times, tclk, tcs_n, tsi, vth):
    """The complete write frames that the port takes: [(end time, 16-bit word)], in order."""
    _check(times, {"tsi": tsi}, vth)
    taken = []
    for begin, end, edges in frames(times, tclk, tcs_n, vth):
        if len(edges) != FRAME_BITS:
            continue
        word = word_of(times, tsi, edges, vth, "tsi")
        if word >> 14 == CMD_WRITE:
            taken.append((end, word))
    return taken


def frame_fields(word):
    """{bias_ok, wake, cnt_en, count} of a frame out; bit 12 (wake_valid) must be 0, the correlator's mode off."""
    if not isinstance(word, int) or not 0 <= word <= 0xFFFF:
        raise MeasureError(f"{word!r} is not a 16-bit frame")
    if word & 0x1000:
        raise MeasureError(f"frame {word:#06x} has bit 12 (wake_valid) set, with the correlator's mode off")
    return {"bias_ok": word >> 15 & 1, "wake": word >> 14 & 1, "cnt_en": word >> 13 & 1, "count": word & 0xFFF}


def count_from_frame(word):
    """The wake-edge count, bits 11:0 of a frame out."""
    return frame_fields(word)["count"]
