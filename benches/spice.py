"""ngspice runs for the project's own scripts: corner headers, the cell netlist, running a deck, reading figures.

Inside `signoff run` a command bench gets its header and netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
outside it (`make loop`, `make model`, design runs, the model fault's own test) the same text is made here from the
kit under $PDK_ROOT, for the three corners of the specification, with the drawn cells (DRAWN) extracted as signoff
simulates them: build/extracted/CELL.spice, which `make extracted` writes (`signoff extract`, capacitance only).
SNOOZELOCK_SCHEMATIC=1 in the environment takes their schematics instead (design runs of a cell not yet redrawn).
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The specification's corners: supply 1.8 V +-5 %, -40 to 105 C; slow and fast carry their passive corners.
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical", rp="nom", cp="nom"),
    "ss": dict(process="ss", vdd=1.71, temp=105, res="high", cap="high", rp="high", cp="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low", rp="low", cp="low"),
}

# Crossings of the specification's ranges for design runs and the crossings configuration (signoff/crossings.toml):
# PROCESS_VDD_TEMP_PASSIVES, e.g. ss_171_m40_high (ss transistors, 1.71 V, -40 C, high poly resistors and MiM
# capacitors) or ff_189_m40_high (passives against transistors); PASSIVES is typical, high or low.
_CROSSING = re.compile(r"^(tt|ss|ff)_(\d)(\d\d)_(m?)(\d+)_(typical|high|low)$")
_RESCAP = {"typical": "nom", "high": "high", "low": "low"}


def corner_spec(name):
    """process, vdd, temp, res, cap (and the continuous parameter files rp, cp) of a corner or a crossing."""
    if name in CORNERS:
        return CORNERS[name]
    m = _CROSSING.match(name)
    if not m:
        raise ValueError(f"{name}: not a corner ({', '.join(CORNERS)}) nor a crossing PROCESS_VDD_TEMP_PASSIVES "
                         "such as ss_171_m40_high")
    proc, v1, v2, neg, t, rc = m.groups()
    return dict(process=proc, vdd=float(f"{v1}.{v2}"), temp=-int(t) if neg else int(t), res=rc, cap=rc,
                rp=_RESCAP[rc], cp=_RESCAP[rc])


def corner_name(name):
    """argparse type of --corner: a corner or a crossing (corner_spec), returned as given."""
    try:
        corner_spec(name)
    except ValueError as e:
        import argparse
        raise argparse.ArgumentTypeError(str(e))
    return name


# the leaves drawn in Magic (layout/CELL.tcl, signoff/ringcells.toml) and their extracted netlists
DRAWN = ("injmux", "dcell")
EXTRACTED = ROOT / "build" / "extracted"

LEAVES = ["refbuf", "injmux", "dcell", "selcnt", "pfd", "cp", "loopcap", "dac", "vi", "bias", "outbuf"]


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the sky130A kit is needed")
    return Path(root) / os.environ.get("PDK", "sky130A")


def header(corner="tt"):
    """The model includes, temperature and vdd of one corner (what signoff writes into $SIGNOFF_HEADER)."""
    if "SIGNOFF_HEADER" in os.environ and os.environ.get("SIGNOFF_CORNER") == corner:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = corner_spec(corner)
    comb = pdk() / "libs.tech" / "combined"
    cont = comb / "continuous"
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{c['process']}.spice",
             f".include {cont}/parameters_res_{c['rp']}.spice",
             f".include {cont}/parameters_cap_{c['cp']}.spice"]
    for m in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [f".include {comb}/corners/{c['process']}.spice",
              f".include {comb}/corners/{c['process']}/specialized_cells.spice",
              f".include {comb}/rescap/res_{c['res']}__cap_{c['cap']}.spice",
              f".include {comb}/rescap/res_{c['res']}__cap_{c['cap']}__lin.spice",
              f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def vdd(corner="tt"):
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return corner_spec(corner)["vdd"]


_KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")


def kit_cells(names):
    """Subcircuits of the kit's standard cells that the text names (sky130_fd_sc_hd)."""
    lib = pdk() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = []
    for n in sorted(names):
        m = re.search(rf"^\.subckt {n}\b.*?^\.ends", text, re.S | re.M | re.I)
        if not m:
            raise RuntimeError(f"kit cell {n} not found in {lib}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def netlist(cells=None, overrides=None, levels=("ring", "mdll_core")):
    """The leaf cells as signoff gives them ($SIGNOFF_NETLIST inside a run), else each from leaf_file, then the
    levels above (analog/ring.spice, analog/mdll_core.spice) and the kit standard cells that any of it names.

    overrides maps a leaf name to another file (design runs only: a stand-in of a block not yet built)."""
    if "SIGNOFF_NETLIST" in os.environ and not overrides:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    else:
        overrides = overrides or {}
        text = ""
        for c in cells or LEAVES:
            text += Path(overrides.get(c) or leaf_file(c)).read_text() + "\n"
    for lv in levels:
        text += (ROOT / "analog" / f"{lv}.spice").read_text() + "\n"
    return text + missing_kit_cells(text)


def leaf_file(cell):
    """A leaf's netlist outside signoff: a drawn cell's extraction (build/extracted/CELL.spice), unless
    SNOOZELOCK_SCHEMATIC=1; any other leaf's schematic, analog/CELL.spice. A drawn cell whose extraction is missing
    or older than its layout script or schematic is an error, never a silent fall back to the schematic."""
    src = ROOT / "analog" / f"{cell}.spice"
    if cell not in DRAWN or os.environ.get("SNOOZELOCK_SCHEMATIC") == "1":
        return src
    ext = EXTRACTED / f"{cell}.spice"
    script = ROOT / "layout" / f"{cell}.tcl"
    if not ext.exists():
        raise RuntimeError(f"{ext} is missing: `make extracted` writes the drawn cells' netlists "
                           "(SNOOZELOCK_SCHEMATIC=1 takes the schematics instead)")
    if any(f.exists() and f.stat().st_mtime > ext.stat().st_mtime for f in (src, script)):
        raise RuntimeError(f"{ext} is older than {script.name} or {src.name}: run `make extracted`")
    return ext


def missing_kit_cells(text, extra=()):
    """Kit standard cells named in text (or in extra) and not defined there."""
    defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    used = {c for c in set(_KIT_CELL.findall(text)) | set(extra) if c.lower() not in defined}
    return kit_cells(used) if used else ""


# The kit's own ngspice initialisation (libs.tech/ngspice/spinit): BSIM compatibility of nf against W, and no model
# check on loading, which cuts the loading of the kit's binned models about fourfold. signoff gets the same lines
# from [spice] init in signoff/mdll.toml.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
WATCH_POLL_S = 2.0      # how often a watched run's log is read

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimError(RuntimeError):
    pass


class Stopped(SimError):
    """A run that its caller's watch stopped early (the reason in the message)."""


def _run_watched(cmd, folder, fh, env, log, sp, watch):
    """ngspice with its log read every WATCH_POLL_S while it runs (run's watch); returns the exit code."""
    p = subprocess.Popen(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, env=env)
    try:
        while watch is not None:
            try:
                return p.wait(timeout=WATCH_POLL_S)        # a polling interval, not a limit: the run goes on
            except subprocess.TimeoutExpired:
                pass
            seen = watch(log.read_text(errors="replace"))
            if seen == "":
                watch = None
            elif seen is not None:
                raise Stopped(f"{sp}: stopped: {seen}")
        return p.wait()
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()


def run(deck, folder, name="run", watch=None):
    """Run one deck in batch mode in its own folder, one thread; return {name: value} of 'name = value' lines.

    A non-zero exit, an ngspice error line or a failed measure raises SimError: a run that failed is never
    read as figures. watch (optional) is called with the log's text while ngspice runs: None to go on watching,
    "" when it has seen what it wanted (no more calls), or a reason, which stops the run at once and raises
    Stopped with that reason."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    cmd, env = ["ngspice", "-b", sp.name], {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(log, "w") as fh:
        if watch is None:
            rc = subprocess.run(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, env=env).returncode
        else:
            rc = _run_watched(cmd, folder, fh, env, log, sp, watch)
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if re.search(r"^\s*(Error|ERROR)\b|measure .* failed|meas.*: failed|no such vector|Timestep too small|"
                        r"doAnalyses: |simulation\(s\) aborted", l)]
    if rc != 0 or bad:
        raise SimError(f"ngspice failed in {sp} (exit {rc}): {'; '.join(bad[:5]) or 'see ' + str(log)}")
    figs = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def read_columns(path, count, finite=False):
    """wrdata text: pairs of (x, y) columns; returns x and the count y columns. A missing or short file raises
    SimError, and with finite a value that is not finite too."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} missing: the run wrote no data")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(v) for v in parts])
        except ValueError:
            continue                     # a header line
    import numpy as np
    a = np.array(rows)
    if a.ndim != 2 or a.shape[1] != 2 * count or len(a) < 3 or (finite and not np.all(np.isfinite(a))):
        raise SimError(f"{path}: expected {2 * count} columns of {'finite ' if finite else ''}data, got {a.shape}")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(count)]


def fill(text, fields, name):
    """A deck template with each @KEY@ replaced by its field; a field left unfilled stops the bench (RuntimeError
    naming the template), and kit standard cells that the deck itself instantiates (the forwarding driver) are
    added, since signoff's netlist holds only the cells that the leaves use."""
    for key, val in fields.items():
        text = text.replace(f"@{key}@", str(val))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise RuntimeError(f"{name}: fields not filled: {left}")
    extra = missing_kit_cells(text)
    if extra:
        head, sep, tail = text.rpartition("\n.end")
        text = head + "\n" + extra + sep + tail
    return text

