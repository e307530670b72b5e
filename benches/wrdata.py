"""Reader for the ASCII tables that ngspice's wrdata writes.

wrdata writes, for every vector, a pair of columns (scale, value); for a complex vector the value takes two
columns (real, imaginary). This reader keeps the first scale column and every value column, by the names given.
A missing file, an empty table or a line that does not parse raises MeasureError: a measurement that cannot read
its input fails, it never returns zero.
"""
import math


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_table(path, names, complex_values=False):
    """Return (scale, {name: values}) from a wrdata file holding len(names) vectors."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    per = 3 if complex_values else 2
    width = per * len(names)
    scale = []
    cols = {n: [] for n in names}
    for k, line in enumerate(lines, 1):
        s = line.strip()
        if not s:
            continue
        parts = s.split()
        if len(parts) != width:
            raise MeasureError(f"{path}:{k}: {len(parts)} columns where {width} were expected")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number: {s[:60]}") from e
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf in the table")
        scale.append(vals[0])
        for i, n in enumerate(names):
            if complex_values:
                cols[n].append(complex(vals[per * i + 1], vals[per * i + 2]))
            else:
                cols[n].append(vals[per * i + 1])
    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return scale, cols


def figure(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it: 'name = number'."""
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = " + fmt.format(value))


def read_pairs(path, names):
    """Return {name: float} from a file of 'name value' lines (written by ngspice echo); every name is needed."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from e
    got = {}
    for k, line in enumerate(text.split("\n"), 1):
        s = line.strip()
        if not s:
            continue
        parts = s.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{k}: expected 'name value', got: {s[:60]}")
        try:
            v = float(parts[1])
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number: {parts[1][:30]}") from e
        if math.isnan(v) or math.isinf(v):
            raise MeasureError(f"{path}:{k}: {parts[0]} is not finite")
        got[parts[0]] = v
    missing = [n for n in names if n not in got]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {n: got[n] for n in names}


def mean_between(times, values, t0, t1):
    """Mean of the samples with t0 <= time <= t1, each sample weighted alike (a time average where the table is
    evenly spaced, as linearize writes it); fewer than three samples in the window raise MeasureError."""
    pts = [v for t, v in zip(times, values) if t0 <= t <= t1]
    if len(pts) < 3:
        raise MeasureError(f"fewer than three samples between {t0:g} and {t1:g} s")
    return sum(pts) / len(pts)
