"""Figures of bench s11, from s11.txt (v(port) over frequency, complex) written by benches/s11.sp.

s11_db        20 log10 |S11| at 433.92 MHz, S11 = v(port) - 1 (2 V EMF behind 50 ohm), interpolated in
              frequency between the two nearest points
s11_band_db   the worst |S11| in dB from 425 to 443 MHz (the carrier +-2%, for the datasheet)
Exits non-zero, printing nothing, on a missing or garbled table or a sweep that misses the carrier.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402

FC = 433.92e6


def gamma(v_port):
    return v_port - 1.0


def at(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz misses {f:g} Hz")
    for k in range(len(freq) - 1):
        if freq[k] <= f <= freq[k + 1]:
            a = (f - freq[k]) / (freq[k + 1] - freq[k])
            return values[k] + a * (values[k + 1] - values[k])
    raise MeasureError("frequencies are not rising")


def db(x):
    if x <= 0:
        raise MeasureError("a reflection of zero: the port voltage is exactly 1 V, not a real match")
    return 20 * math.log10(x)


def main(folder="."):
    freq, c = read_table(os.path.join(folder, "s11.txt"), ["v"], complex_values=True)
    g = [gamma(v) for v in c["v"]]
    s11 = db(abs(at(freq, g, FC)))
    band = [abs(x) for f, x in zip(freq, g) if 0.98 * FC <= f <= 1.02 * FC]
    if not band:
        raise MeasureError("no point within 2% of the carrier")
    figure("s11_db", s11, "{:.2f}")
    figure("s11_band_db", db(max(band)), "{:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_s11: {e}", file=sys.stderr)
        sys.exit(1)
