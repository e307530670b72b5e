"""Command bench servo_loop: the loop gain of the servo that holds lofter_front's cg_out level (Middlebrook
double injection where its amplifier drives MPL's gate).

signoff runs it once for each corner with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's models at the corner, .temp,
.param vdd) and SIGNOFF_NETLIST (the listed cells) set. It
1. writes lofter_front_open, cells/lofter_front.spice's lofter_front with the amplifier's output opened: the
   drains of XMQB and XMPO (each on pbl in the cell) moved to a new port pbo, and pbl made a port, into the
   run folder (open_loop below; it refuses a cell where either device is missing, doubled or not on pbl);
2. runs benches/servo_loop.sp behind the header and netlist, with that file included (one ngspice, one
   thread);
3. prints the figures of benches/post_servo_loop.py from the table the deck writes.
Exits non-zero, printing no figure, when any step fails.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from wrdata import MeasureError, figure  # noqa: E402
import model_bench  # noqa: E402  (compose and run_decks: the deck behind signoff's header and netlist)
import post_servo_loop  # noqa: E402

CELL = os.path.join(HERE, "..", "cells", "lofter_front.spice")
DECK = os.path.join(HERE, "servo_loop.sp")
OPENED = ("XMQB", "XMPO")   # the amplifier's output devices, whose drains drive pbl
LOOP_NET = "pbl"


def open_loop(text):
    """lofter_front_open: the subcircuit lofter_front of the cell's text, renamed, with the drains of OPENED
    moved from LOOP_NET to a new port pbo and LOOP_NET made a port."""
    m = re.search(r"^\.subckt lofter_front ([^\n]*)$(.*?)^\.ends lofter_front\b", text, re.M | re.S)
    if not m:
        raise MeasureError("no subcircuit lofter_front in the cell")
    ports, body = m.group(1).split(), m.group(2).split("\n")
    if "pbo" in ports or LOOP_NET in ports:
        raise MeasureError(f"lofter_front already has a port pbo or {LOOP_NET}")
    found = {}
    for k, line in enumerate(body):
        t = line.split()
        if t and t[0].upper() in OPENED:
            if t[0].upper() in found:
                raise MeasureError(f"{t[0]} stands twice in lofter_front")
            if len(t) < 6 or t[1] != LOOP_NET:
                raise MeasureError(f"{t[0]}'s drain is not {LOOP_NET}: {line.strip()}")
            t[1] = "pbo"
            body[k] = " ".join(t)
            found[t[0].upper()] = True
    missing = [d for d in OPENED if d not in found]
    if missing:
        raise MeasureError(f"lofter_front has no {', '.join(missing)}")
    if not any(LOOP_NET in line.split()[1:] for line in body if line and not line.startswith("*")):
        raise MeasureError(f"nothing is left on {LOOP_NET} once the amplifier's drains are moved")
    head = f".subckt lofter_front_open {' '.join(ports)} pbo {LOOP_NET}"
    return "\n".join([head] + body + [".ends lofter_front_open", ""])


def bench(folder, header, netlist):
    with open(CELL) as f:
        opened = open_loop(f.read())
    path = os.path.join(folder, "lofter_front_open.spice")
    with open(path, "w") as f:
        f.write(opened)
    with open(DECK) as f:
        deck = model_bench.compose(f.read(), HERE, header, netlist,
                                   subs={"LOFTER_FRONT_OPEN": f".include {path}"})
    model_bench.run_decks(folder, [("servo_loop", deck, [post_servo_loop.TABLE])])
    return post_servo_loop.measure(os.path.join(folder, post_servo_loop.TABLE))


def main():
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [k for k, v in env.items() if not v]
    try:
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set (signoff sets them)")
        got = bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        for name in ("loop_gain_db", "unity_freq_mhz", "phase_margin_deg", "gain_margin_db"):
            if name in got:
                figure(name, got[name])
    except (MeasureError, OSError) as e:
        print(f"servo_loop: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
