"""Figures of bench sens, from sens.txt (v(vdd), v(wake), v(pdb), det_out - rep_out) of benches/sens.sp.

swing_mv         det_out - rep_out with the steady -43 dBm tone (mean over 27 to 27.9 us) less idle (22 to 24 us)
threshold_dbm    the generator's available power (pdb, dBm) at wake's first rising edge on the slow ramp
trip_mv          det_out - rep_out at that edge, less idle: the trip that the signal itself meets; the mean over
                 0.1 us either side of the edge (about 87 carrier periods), since det_out carries the carrier's
                 residue (about +-0.5 mV at the threshold, extracted core) and one sample can sit on its crest
swing_over_trip  swing_mv / trip_mv
margin_db        -43 dBm less threshold_dbm
Refuses (exits non-zero, no figure) on a missing or garbled table, a supply under 1 V at the end, wake high
before the ramp starts, no rising edge on the ramp or one within its first 1.5 us (the ramp then started at or
above the threshold), a table that ends within the trip's 0.1 us window after that edge (the deck stops the run
0.5 us after it), the tone's level in the table not -43 dBm, or a swing or trip that is not positive.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, mean_between, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402

TABLE = "sens.txt"
NAMES = ["vdd", "wake", "pdb", "dd"]
IDLE = (22e-6, 24e-6)
TONE = (27e-6, 27.9e-6)
TONE_DBM = -43.0
RAMP = (32e-6, 52e-6)
RAMP_SETTLE = 1.5e-6
TRIP_HALF = 0.1e-6


def measure(times, c):
    vdd = value_at(times, c["vdd"], times[-1])
    if vdd < 1.0:
        raise MeasureError(f"vdd is {vdd:.3g} V at the end of the run")
    level = mean_between(times, c["pdb"], *TONE)
    if abs(level - TONE_DBM) > 0.01:
        raise MeasureError(f"the tone is at {level:.3g} dBm, not {TONE_DBM:g}")
    idle = mean_between(times, c["dd"], *IDLE)
    swing = mean_between(times, c["dd"], *TONE) - idle
    if value_at(times, c["wake"], RAMP[0]) > vdd / 2:
        raise MeasureError("wake is high when the ramp starts")
    ups = [t for t in crossings(times, c["wake"], vdd / 2, True) if RAMP[0] <= t <= RAMP[1]]
    if not ups:
        raise MeasureError("wake never rises on the ramp")
    t = ups[0]
    if times[-1] < t + TRIP_HALF:
        raise MeasureError("the run ends within the trip's window after wake's edge")
    if t < RAMP[0] + RAMP_SETTLE:
        raise MeasureError(f"wake rises {(t - RAMP[0]) * 1e6:.2f} us into the ramp: it started at or above the threshold")
    trip = mean_between(times, c["dd"], t - TRIP_HALF, t + TRIP_HALF) - idle
    if swing <= 0 or trip <= 0:
        raise MeasureError(f"swing {swing * 1e3:.3g} mV or trip {trip * 1e3:.3g} mV is not positive")
    return {"swing": swing, "trip": trip, "dbm": value_at(times, c["pdb"], t)}


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    m = measure(times, c)
    figure("swing_mv", m["swing"] * 1e3, "{:.4f}")
    figure("trip_mv", m["trip"] * 1e3, "{:.4f}")
    figure("threshold_dbm", m["dbm"], "{:.3f}")
    figure("swing_over_trip", m["swing"] / m["trip"], "{:.4f}")
    figure("margin_db", TONE_DBM - m["dbm"], "{:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_sens: {e}", file=sys.stderr)
        sys.exit(1)
