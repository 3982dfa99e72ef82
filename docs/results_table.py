"""The README's table of results, from a sign-off run's own tables (spec/table.md and spec/values.csv, which
`signoff run` writes for each configuration): one line a row of the specification, its limit, its figure at each
corner of its configuration (the configuration's [[corner]] entries, those of the files it includes first, in order:
tt, ss and ff for mdll and ringcells, the six crossings for crossings) or at its samples, where the figure came from,
and the status that sign-off gave it. Configurations with the same corners share a table; each other set of corners
starts a table of its own. It only rearranges sign-off's figures; nothing is measured or judged here.

    python3 docs/results_table.py RUN_LABEL build/signoff/mdll build/signoff/ringcells \
        build/signoff/crossings > table.md

Each folder is the run of signoff/NAME.toml, NAME the folder's name. RUN_LABEL names the run in the table's last
column (e.g. "CI of 1a2b3c4"). Exits 1 when a folder's configuration or tables are missing, when the tables do not
agree with each other, or when the table's corners are not its configuration's (a figure at a corner that the
configuration does not name, or a corner of the configuration with no figure in the run).
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def chain(config, root=ROOT, _seen=()):
    """The parsed TOML files of a configuration: the files it includes (each with its own includes first), in order,
    then the configuration itself. Paths are relative to the project's root."""
    path = Path(root) / config
    if str(config) in _seen:
        raise SystemExit(f"results_table: {config} includes itself")
    if not path.is_file():
        raise SystemExit(f"results_table: {path} is missing (the configuration of that run)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SystemExit(f"results_table: {path}: unreadable TOML ({e})") from e
    inc = data.get("include", [])
    out = []
    for f in [inc] if isinstance(inc, str) else inc:
        out += chain(f, root, _seen + (str(config),))
    return out + [data]


def corners_of(config, root=ROOT):
    """[{name, process, vdd, temp, res, cap}] of a configuration's [[corner]] entries in order (its included files'
    first); res and cap are None where the corner leaves the passives typical. No corner, a corner without its name,
    process, supply or temperature, or two corners of one name are errors."""
    out = []
    for data in chain(config, root):
        for c in data.get("corner", []):
            try:
                name, process, vdd, temp = str(c["name"]), str(c["process"]), float(c["vdd"]), float(c["temp"])
            except (KeyError, TypeError, ValueError) as e:
                raise SystemExit(f"results_table: {config}: a [[corner]] without its name, process, vdd or temp "
                                 f"({c})") from e
            out.append(dict(name=name, process=process, vdd=vdd, temp=temp, res=c.get("res"), cap=c.get("cap")))
    names = [c["name"] for c in out]
    if not names:
        raise SystemExit(f"results_table: {config} names no [[corner]]")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise SystemExit(f"results_table: {config} names corner {', '.join(dup)} more than once")
    return out


def config_of(folder):
    """The configuration whose run a folder is: signoff/NAME.toml, NAME the folder's name (as sign-off names it)."""
    return f"signoff/{Path(folder).name}.toml"


def corner_of(where):
    """The corner of a figure's place in values.csv: 'ss', 'tt/3' (a sample), 'tt vdd=1.7' (an at= point)."""
    return re.split(r"[/ ]", where, maxsplit=1)[0]


def read_tables(folder, corners):
    """[(row name, about, limit, unit, status, {where: value}, netlist kinds)] in sign-off's order; corners are the
    names of the configuration's corners, which the run's figures must span exactly."""
    spec = Path(folder) / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    for f in (table, values):
        if not f.is_file():
            raise SystemExit(f"results_table: {f} is missing (run `signoff run` on that configuration first)")
    lines = [l for l in table.read_text().splitlines() if l.startswith("| ") and not l.startswith("| Row |")]
    rows = []
    with open(values, newline="") as stream:
        try:
            for rec in csv.DictReader(stream):
                if not rows or rows[-1][0] != rec["row"]:
                    rows.append((rec["row"], {}, set()))
                rows[-1][1][rec["where"]] = float(rec["value"])
                rows[-1][2].add(rec["netlist"])
        except (KeyError, TypeError, ValueError) as e:
            raise SystemExit(f"results_table: {values}: unparsed record ({type(e).__name__}: {e})") from e
    # the run's corners against the configuration's: a figure at a corner it does not name, or a corner with no figure
    seen = {corner_of(w) for _, vals, _ in rows for w in vals}
    unknown = sorted(seen - set(corners))
    if unknown:
        raise SystemExit(f"results_table: {values} has figures at {', '.join(unknown)}, not a corner of its "
                         f"configuration ({', '.join(corners)})")
    missing = [c for c in corners if c not in seen]
    if missing:
        raise SystemExit(f"results_table: {values} has no figure at {', '.join(missing)}, a corner of its "
                         f"configuration ({', '.join(corners)}): the run's table lacks that column")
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
    here = [v for w, v in vals.items() if corner_of(w) == corner]
    if not here:
        return "-"
    return fmt(here[0]) if len(here) == 1 else f"{fmt(min(here))} to {fmt(max(here))} ({len(here)} samples)"


def table(label, folders, root=ROOT):
    """The table's lines: a header for each run of folders whose configurations share their corners."""
    out, names = [], None
    for folder in folders:
        config = Path(folder).name
        corners = [c["name"] for c in corners_of(config_of(folder), root)]
        if corners != names:
            if out:
                out.append("")
            out.append("| Row | Limit | " + " | ".join(corners) + " | Status | Run |")
            out.append("|---|---|" + "---|" * len(corners) + "---|---|")
            names = corners
        for name, about, limit, unit, status, vals, kinds in read_tables(folder, corners):
            where = ", ".join(sorted(kinds)) or "-"
            out.append(f"| {about} ({name or 'no figure'}) | {limit} {unit} | "
                       + " | ".join(cell(vals, c) for c in corners)
                       + f" | {status} | {label}, {config} ({where}) |")
    return out


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip())
        return 2
    try:
        lines = table(argv[1], argv[2:])
    except SystemExit as e:
        print(e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
