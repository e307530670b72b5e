"""Margin of each row in a signoff results table (spec/table.md of a `signoff run`).

Reads the table that signoff writes (columns: Row | Limit | Worst | Unit | Where | Least | Greatest | Status)
and prints it again with a margin column: the distance from the worst figure to the nearest limit, in the
row's unit, positive when met, and the same as a share of that limit where the limit is above zero and
not in dB (a margin in dB is already a ratio). A row with
both limits takes the nearer one. A row that was not measured gets no margin ("-").

    python3 scripts/margins.py build/signoff/lofter/spec/table.md [signoff/lofter.toml]

Then, for each yield row (a row judged over mismatch samples), its distance to each limit in sigma, from
values.csv beside the table (signoff's per-sample figures): for a "3sigma" row its two reported bounds give
the mean and sigma (mean -+ 3 sigma); for a row judged sample by sample, the samples' own mean and sigma, at
each corner with at least five samples.

Exits 1, printing why, when the file is missing, holds no table, or a row's limit or figure cannot be read,
or when a yield row's values are missing or garbled.
"""
import csv
import math
import os
import re
import sys

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(ValueError):
    pass


def parse_limit(text):
    """'at most 3', 'at least 1.5', 'at least 1, at most 2' -> (low, high), either may be None."""
    low = high = None
    parts = [p.strip() for p in text.split(",")]
    if not parts or parts == [""]:
        raise TableError(f"empty limit: {text!r}")
    for part in parts:
        m = re.fullmatch(rf"at (least|most) ({NUM})", part)
        if not m:
            raise TableError(f"limit not understood: {text!r}")
        if m.group(1) == "least":
            if low is not None:
                raise TableError(f"two lower limits: {text!r}")
            low = float(m.group(2))
        else:
            if high is not None:
                raise TableError(f"two upper limits: {text!r}")
            high = float(m.group(2))
    if low is not None and high is not None and low > high:
        raise TableError(f"lower limit above upper limit: {text!r}")
    return low, high


def margin(figure, low, high):
    """(margin in the row's unit, the limit it was taken against). Positive when the figure is inside."""
    cands = []
    if low is not None:
        cands.append((figure - low, low))
    if high is not None:
        cands.append((high - figure, high))
    if not cands:
        raise TableError("row without a limit")
    return min(cands, key=lambda c: c[0])


def fmt(x):
    return f"{x:.4g}"


def split_cells(line):
    """The cells of one markdown table line: split on '|', but not on an escaped '\\|' (signoff escapes a '|'
    inside a row's description), which stays in its cell as it is written."""
    body = line.strip()
    if body.startswith("|"):
        body = body[1:]
    if body.endswith("|") and not body.endswith("\\|"):
        body = body[:-1]
    return [c.strip() for c in re.split(r"(?<!\\)\|", body)]


def rows_of(text):
    """The first markdown table: its column names as written and lower-cased, the limit and figure columns
    indices, and the cells of each data row."""
    lines = [ln.strip() for ln in text.splitlines()]
    header = None
    out = []
    for ln in lines:
        if not ln.startswith("|"):
            if header is not None and out:
                break
            continue
        cells = split_cells(ln)
        if header is None:
            names, header = cells, [c.lower() for c in cells]
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(header):
            raise TableError(f"row with {len(cells)} cells under a header of {len(header)}: {ln!r}")
        out.append(cells)
    if header is None or not out:
        raise TableError("no table found")
    try:
        ilim = header.index("limit")
        ifig = next(i for i, h in enumerate(header) if h == "worst" or h.startswith("figure"))
    except (ValueError, StopIteration):
        raise TableError(f"table without limit and figure columns: {header}")
    return names, header, ilim, ifig, out


def with_margins(text):
    names, header, ilim, ifig, rows = rows_of(text)
    iunit = header.index("unit") if "unit" in header else None
    lines = ["| " + " | ".join(names[:ifig + 1] + ["Margin"] + names[ifig + 1:]) + " |",
             "|" + "---|" * (len(header) + 1)]
    for cells in rows:
        low, high = parse_limit(cells[ilim])
        fig = cells[ifig]
        status = cells[header.index("status")] if "status" in header else ""
        if fig == "not measured" or (fig in ("", "-") and "not measured" in status):
            mcell = "-"
        elif re.fullmatch(NUM, fig):
            m, lim = margin(float(fig), low, high)
            unit = cells[iunit] if iunit is not None else ""
            mcell = f"{fmt(m)} {unit}".strip()
            if lim > 0 and unit not in ("dB", "dBm"):
                mcell += f" ({fmt(100 * m / lim)}% of {fmt(lim)})"
        else:
            raise TableError(f"figure not understood: {fig!r} in {cells[0]!r}")
        lines.append("| " + " | ".join(cells[:ifig + 1] + [mcell] + cells[ifig + 1:]) + " |")
    return "\n".join(lines) + "\n"


def config_limits(path):
    """{row name: (min, max)} of a signoff configuration and the files that it includes."""
    import tomllib
    out = {}
    todo = [path]
    while todo:
        p = todo.pop()
        try:
            with open(p, "rb") as f:
                cfg = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError(f"configuration {p}: {e}")
        inc = cfg.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        for spec in cfg.get("spec", []):
            if "name" not in spec:
                raise TableError(f"configuration {p}: a [[spec]] without a name")
            out[spec["name"]] = (spec.get("min"), spec.get("max"))
    return out


def yield_rows(limits, values_path):
    """Lines giving each yield row's mean, sigma and distance to its limits in sigma, per corner."""
    try:
        with open(values_path, newline="") as f:
            recs = list(csv.DictReader(f))
    except OSError as e:
        raise TableError(f"yield rows need {values_path}: {e}")
    if not recs or not {"row", "where", "value"} <= set(recs[0]):
        raise TableError(f"{values_path}: no row, where and value columns")
    # signoff's table names a row by its 'about' text; values.csv by its short name. Pair them through
    # values.csv's rows that the table's Where column matches (corner and sample wording).
    groups = {}
    for r in recs:
        m3 = re.fullmatch(r"(\S+), 3sigma of (\d+) samples", r["where"])
        ms = re.fullmatch(r"(\S+) sample (\d+)", r["where"])
        try:
            v = float(r["value"])
        except ValueError:
            raise TableError(f"{values_path}: value not understood: {r['value']!r}")
        if m3:
            groups.setdefault((r["row"], m3.group(1), "3sigma", int(m3.group(2))), []).append(v)
        elif ms:
            groups.setdefault((r["row"], ms.group(1), "samples", 0), []).append(v)
    lines = []
    for (row, corner, kind, n), vals in sorted(groups.items()):
        if kind == "3sigma":
            if len(vals) != 2:
                raise TableError(f"{values_path}: {row} at {corner}: {len(vals)} bounds, not 2")
            lo, hi = min(vals), max(vals)
            mean, sigma = (lo + hi) / 2, (hi - lo) / 6
        else:
            n = len(vals)
            if n < 5:
                continue
            mean = sum(vals) / n
            sigma = math.sqrt(sum((v - mean) ** 2 for v in vals) / (n - 1))
        if row not in limits:
            raise TableError(f"{values_path}: row {row} is not in the configuration")
        low, high = limits[row]
        if sigma < 0 or (sigma == 0 and kind == "3sigma"):
            raise TableError(f"{row} at {corner}: sigma {sigma} over {n} samples")
        if sigma == 0:
            lines.append(f"{row} at {corner}: all {n} samples at {fmt(mean)} (no spread)")
            continue
        parts = [f"{row} at {corner}: mean {fmt(mean)}, sigma {fmt(sigma)} over {n} samples"]
        if low is not None:
            parts.append(f"{fmt((mean - low) / sigma)} sigma above {fmt(low)}")
        if high is not None:
            parts.append(f"{fmt((high - mean) / sigma)} sigma below {fmt(high)}")
        lines.append("; ".join(parts))
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: margins.py TABLE.md [CONFIG.toml]")
        return 1
    try:
        with open(argv[1]) as f:
            text = f.read()
        sys.stdout.write(with_margins(text))
        if len(argv) == 3:
            values = os.path.join(os.path.dirname(argv[1]), "values.csv")
            lines = yield_rows(config_limits(argv[2]), values)
            if lines:
                print("Yield rows, distance to each limit in sigma (mean and sigma over the samples):")
                for ln in lines:
                    print("  " + ln)
    except (OSError, TableError) as e:
        print(f"margins: {argv[1]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
