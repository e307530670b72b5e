"""Figures of bench signature, from signature.txt in the run folder (written by benches/signature.sp).

valid_edges          rising edges of wake_valid (at vdd/2) over the run: the signature must give exactly 1
valid_after_end_us   wake_valid's first rise after the envelope's last falling edge (the signature's end), us;
                     printed only when wake_valid rises after that edge (else a '#' line says so)
wake_interval_err_us the largest |wake interval - envelope interval| over the signature's edges, as bench
                     burst measures it (benches/post_burst.py, wake_timing); printed only when wake's edges
                     pair one to one with the envelope's
osc_started          1 if osc_en rose through vdd/2 after the signature's start, else 0
The envelope must hold the signature (lead-in 1010 and the sync word, chips of 10 us from TB), or the
measurement refuses. Exits non-zero, printing nothing, on a missing or garbled table.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure, read_table  # noqa: E402
from frames import crossings, value_at  # noqa: E402
from post_burst import supply_level, wake_timing  # noqa: E402

TABLE = "signature.txt"
NAMES = ["vdd", "wake", "env", "wake_valid", "osc_en"]
TB = 25e-6                                     # deck: .param tb
TCHIP = 10e-6
CHIPS = "1010" + "11100011010010110110011011"  # lead-in and the sync word W (design notes)


def check_envelope(times, env, tb=TB, chips=CHIPS):
    for k, c in enumerate(chips):
        e = value_at(times, env, tb + (k + 0.5) * TCHIP)
        if abs(e - int(c)) > 0.01:
            raise MeasureError(f"the envelope is {e:.3g} in chip {k}, where the signature has {c}")


def measure(times, c, tb=TB):
    vdd = supply_level(times, c["vdd"])
    check_envelope(times, c["env"], tb)
    valid_up = crossings(times, c["wake_valid"], vdd / 2, True)
    end = max(crossings(times, c["env"], 0.5, False))
    after = [t for t in valid_up if t >= end]
    timing = wake_timing(times, c["wake"], c["env"], vdd)
    return {"valid_edges": len(valid_up),
            "valid_after_end": after[0] - end if after else None,
            "timing": timing,
            "osc_started": int(any(t >= tb for t in crossings(times, c["osc_en"], vdd / 2, True)))}


def main(folder="."):
    times, c = read_table(os.path.join(folder, TABLE), NAMES)
    m = measure(times, c)
    figure("valid_edges", m["valid_edges"], "{:d}")
    if m["valid_after_end"] is None:
        print("# valid_after_end_us not measured: wake_valid does not rise after the signature's end")
    else:
        figure("valid_after_end_us", m["valid_after_end"] * 1e6, "{:.3f}")
    if m["timing"][0] is None:
        print(f"# wake_interval_err_us not measured: {m['timing'][1]}")
    else:
        figure("wake_interval_err_us", m["timing"][0] * 1e6, "{:.3f}")
    figure("osc_started", m["osc_started"], "{:d}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_signature: {e}", file=sys.stderr)
        sys.exit(1)
