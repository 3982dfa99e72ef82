"""The README's table of results, from a sign-off run's own tables (spec/table.md and spec/values.csv, which
`signoff run` writes for each configuration): one line a row of the specification, its limit, its figure at tt, ss
and ff (or at its samples), where the figure came from, and the status that sign-off gave it. It only rearranges
sign-off's figures; nothing is measured or judged here.

    python3 docs/results_table.py RUN_LABEL build/signoff/mdll build/signoff/ringcells > table.md

RUN_LABEL names the run in the table's last column (e.g. "CI of 1a2b3c4"). Exits 1 when a folder's tables are
missing or do not agree with each other.
"""
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


def read_tables(folder):
    """[(row name, about, limit, unit, status, {where: value}, netlist kinds)] in sign-off's order."""
    spec = Path(folder) / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    for f in (table, values):
        if not f.is_file():
            raise SystemExit(f"results_table: {f} is missing (run `signoff run` on that configuration first)")
    lines = [l for l in table.read_text().splitlines() if l.startswith("| ") and not l.startswith("| Row |")]
    rows = []
    with open(values, newline="") as stream:
        for rec in csv.DictReader(stream):
            if not rows or rows[-1][0] != rec["row"]:
                rows.append((rec["row"], {}, set()))
            rows[-1][1][rec["where"]] = float(rec["value"])
            rows[-1][2].add(rec["netlist"])
    # table.md has a line for every row, values.csv only for rows with a figure: match them by the rows' order
    out, k = [], 0
    for line in lines:
        cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SystemExit(f"results_table: unparsed line in {table}: {line}")
        about, limit, worst, unit, _, _, _, status = cells
        if worst and k < len(rows):
            name, vals, kinds = rows[k]
            k += 1
        else:
            name, vals, kinds = "", {}, set()
        out.append((name, about, limit, unit, status, vals, kinds))
    if k != len(rows):
        raise SystemExit(f"results_table: {table} and {values} do not agree ({k} of {len(rows)} rows matched)")
    return out


def fmt(v):
    return f"{v:.4g}"


def cell(vals, corner):
    """The figure at a corner; several samples at a corner as their least to greatest."""
    here = [v for w, v in vals.items() if w == corner or w.startswith(corner + "/") or w.startswith(corner + " ")]
    if not here:
        return "-"
    return fmt(here[0]) if len(here) == 1 else f"{fmt(min(here))} to {fmt(max(here))} ({len(here)} samples)"


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip())
        return 2
    label = argv[1]
    print("| Row | Limit | tt | ss | ff | Status | Run |")
    print("|---|---|---|---|---|---|---|")
    for folder in argv[2:]:
        config = Path(folder).name
        for name, about, limit, unit, status, vals, kinds in read_tables(folder):
            where = ", ".join(sorted(kinds)) or "-"
            print(f"| {about} ({name or 'no figure'}) | {limit} {unit} | "
                  + " | ".join(cell(vals, c) for c in CORNERS)
                  + f" | {status} | {label}, {config} ({where}) |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
