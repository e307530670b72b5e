"""Writes the wrdata-style test tables of tests/test_datasheet_plots.py beside this file (committed; rerun with
`python3 tests/cases/datasheet/make_tables.py` after a change here). Each has a known answer:

  s11_100ohm.txt  v(port) of a 100 ohm load behind 50 ohm and a 2 V EMF, 380 to 490 MHz in 10 MHz steps:
                  S11 = 1/3, -9.542 dB at every point
  s11_60ohm.txt   the same with 60 ohm: S11 = 10/110, -20.828 dB
  startup.txt     a 10 us supply ramp to 1.8 V; a core current of 3.5 uA (1 - exp(-(t - 2 us) / 1 us)) from 2 us,
                  so within 5% of 3.5 uA from 2 + ln 20 = 4.996 us; a start-up branch of 0.35 uA that dies
                  with it; bias_ok rising to the supply from 6 us; 0 to 20 us in 0.25 us steps
"""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def s11(name, z):
    with open(os.path.join(HERE, name), "w") as f:
        for k in range(12):
            fr = 380e6 + 10e6 * k
            v = 2 * z / (z + 50)
            f.write(f" {fr:.10e} {v:.10e} {0.0:.10e}\n")


def startup():
    with open(os.path.join(HERE, "startup.txt"), "w") as f:
        for k in range(81):
            t = 0.25e-6 * k
            vdd = 1.8 * min(t / 10e-6, 1.0)
            on = 1 - math.exp(-(t - 2e-6) / 1e-6) if t > 2e-6 else 0.0
            icore = 1e-12 + 3.5e-6 * on
            istart = 0.35e-6 * (1 - on) if t > 1e-6 else 0.0
            ok = vdd if t >= 6e-6 else 0.0
            f.write(" ".join(f"{t:.10e} {y:.10e}" for y in (icore, istart, ok, vdd)) + "\n")


if __name__ == "__main__":
    s11("s11_100ohm.txt", 100.0)
    s11("s11_60ohm.txt", 60.0)
    startup()
