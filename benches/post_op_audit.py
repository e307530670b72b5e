"""Figures of bench op_audit, from op_audit.txt in the run folder (written by benches/op_audit.sp).

The table holds two reads, one at about 35 us and one at the run's end (40 us), each a line
"supply TIME vdd V bias_ok V" and then a line "TIME PATH VDS VDSAT" for each listed device, PATH the kit's BSIM4
instance below xdut (BLOCK.DEVICE.MODEL), Vds and Vdsat in V in the device's own polarity (a PMOS reads Vsd and
|Vdsat|, as ngspice gives BSIM4's). A device's saturation margin is Vds - Vdsat at the last read.

sat_margin_<block>_<device>_mv  each listed device's margin, in mV (for the datasheet)
sat_margin_min_mv               the least of them, in mV
A comment line names the least device, and one line each gives Vds and Vdsat.

Refuses (exits non-zero, printing nothing) on a missing or garbled table, a supply under 1 V or bias_ok low at
either read, a device read at one time and not the other, fewer than two reads, or a margin that moved more
than SETTLE_MV from the first read to the last (start-up is not over).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, figure  # noqa: E402

TABLE = "op_audit.txt"
VDD_MIN = 1.0
OK_SHARE = 0.9           # bias_ok at least this share of the supply: the bias is up
SETTLE_MV = 1.0          # the margin's largest move from 35 to 40 us
MIN_GAP_S = 2e-6         # the two reads at least this far apart


def _num(text, where):
    try:
        v = float(text)
    except ValueError as e:
        raise MeasureError(f"{where}: not a number: {text[:30]}") from e
    if math.isnan(v) or math.isinf(v):
        raise MeasureError(f"{where}: not finite")
    return v


def read_audit(path):
    """[(time, vdd, bias_ok, {path: (vds, vdsat)})], one entry per read, in the table's order."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    reads = []
    for k, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        parts = s.split()
        where = f"{path}:{k}"
        if parts[0] == "supply":
            if len(parts) != 6 or parts[2] != "vdd" or parts[4] != "bias_ok":
                raise MeasureError(f"{where}: expected 'supply TIME vdd V bias_ok V', got: {s[:60]}")
            reads.append((_num(parts[1], where), _num(parts[3], where), _num(parts[5], where), {}))
            continue
        if len(parts) != 4:
            raise MeasureError(f"{where}: expected 'TIME PATH VDS VDSAT', got: {s[:60]}")
        if not reads:
            raise MeasureError(f"{where}: a device line before the first supply line")
        t = _num(parts[0], where)
        if abs(t - reads[-1][0]) > 1e-12:
            raise MeasureError(f"{where}: read at {t:g} s under the supply line of {reads[-1][0]:g} s")
        name = parts[1]
        if name.count(".") < 2:
            raise MeasureError(f"{where}: {name} is not BLOCK.DEVICE.MODEL")
        if name in reads[-1][3]:
            raise MeasureError(f"{where}: {name} read twice at one time")
        reads[-1][3][name] = (_num(parts[2], where), _num(parts[3], where))
    if len(reads) < 2:
        raise MeasureError(f"{path}: {len(reads)} read(s), two expected")
    return reads


def figure_name(path):
    """sat_margin_<block>_<device>_mv from BLOCK[.INNER ...].DEVICE.MODEL (the block's instance below xdut, the
    device's instance, the kit's model inside it; a wrapper's instances between them are left out)."""
    parts = path.split(".")
    if len(parts) < 3:
        raise MeasureError(f"device path {path!r}: BLOCK.DEVICE.MODEL expected")
    return f"sat_margin_{parts[0]}_{parts[-2]}_mv"


def measure(reads):
    """({path: (vds, vdsat, margin)} at the last read, path of the least margin), in V."""
    first, last = reads[0], reads[-1]
    if last[0] - first[0] < MIN_GAP_S:
        raise MeasureError(f"the reads lie {(last[0] - first[0]) * 1e6:.3g} us apart")
    for t, vdd, ok, devs in reads:
        if vdd < VDD_MIN:
            raise MeasureError(f"vdd is {vdd:.3g} V at {t * 1e6:.3g} us")
        if ok < OK_SHARE * vdd:
            raise MeasureError(f"bias_ok is {ok:.3g} V at {t * 1e6:.3g} us: start-up is not over")
        if not devs:
            raise MeasureError(f"no device read at {t * 1e6:.3g} us")
        if set(devs) != set(last[3]):
            raise MeasureError(f"the reads at {t * 1e6:.3g} and {last[0] * 1e6:.3g} us list other devices")
    names = [figure_name(p) for p in last[3]]
    if len(set(names)) != len(names):
        raise MeasureError("two listed devices share a figure name")
    out = {}
    for p, (vds, vdsat) in last[3].items():
        m = vds - vdsat
        m0 = first[3][p][0] - first[3][p][1]
        if abs(m - m0) * 1e3 > SETTLE_MV:
            raise MeasureError(f"{p}: margin moved {(m - m0) * 1e3:.3g} mV from {first[0] * 1e6:.3g} us: "
                               "not settled")
        out[p] = (vds, vdsat, m)
    least = min(out, key=lambda p: out[p][2])
    return out, least


def main(folder="."):
    devs, least = measure(read_audit(os.path.join(folder, TABLE)))
    for p in sorted(devs):
        figure(figure_name(p), devs[p][2] * 1e3, "{:.2f}")
    figure("sat_margin_min_mv", devs[least][2] * 1e3, "{:.2f}")
    print(f"# least saturation margin: {least.rsplit('.', 1)[0]}")
    for p in sorted(devs):
        vds, vdsat, m = devs[p]
        print(f"# {p.rsplit('.', 1)[0]}: Vds {vds:.4f} V, Vdsat {vdsat:.4f} V, margin {m * 1e3:.1f} mV")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as e:
        print(f"post_op_audit: {e}", file=sys.stderr)
        sys.exit(1)
