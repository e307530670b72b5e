"""Margin of each row in a signoff results table (spec/table.md of a `signoff run`).

Reads the table that signoff writes (columns: Row | Limit | Worst | Unit | Where | Least | Greatest | Status)
and prints it again with a margin column: the distance from the worst figure to the nearest limit, in the
row's unit, positive when met, and the same as a share of that limit where the limit is above zero and
not in dB (a margin in dB is already a ratio). A row with
both limits takes the nearer one. A row that was not measured gets no margin ("-").

    python3 scripts/margins.py build/signoff/lofter/spec/table.md

Exits 1, printing why, when the file is missing, holds no table, or a row's limit or figure cannot be read.
"""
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
        cells = [c.strip() for c in ln.strip("|").split("|")]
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


def main(argv):
    if len(argv) != 2:
        print("usage: margins.py TABLE.md")
        return 1
    try:
        with open(argv[1]) as f:
            text = f.read()
        sys.stdout.write(with_margins(text))
    except (OSError, TableError) as e:
        print(f"margins: {argv[1]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
