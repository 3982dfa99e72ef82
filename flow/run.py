"""The logic's flow: rtl/ (mdll_ctrl) through the kit's stock OpenROAD flow on sky130hd (synthesis, floorplan, place,
clock tree, route, finish) with flow/config.mk and flow/constraint.sdc, at the flow's slow (ss_100C_1v60) and fast
(ff_n40C_1v95) corners with a 5 % derate. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in a build
folder ($SIGNOFF_DIR under sign-off, else build/flow), the flow itself as installed, and prints from its own reports

    drc_violations = N    violations after detailed routing (its log's last count and its DRC report, the larger)
    setup_slack_ns = X    worst setup slack, the worse of slow and fast (each corner's report; the final report's
                          worst over both must agree within its two decimals)
    hold_slack_ns = X     worst hold slack, the worse of slow and fast

A missing report or section, or a line that does not parse, prints a FAIL line and exits 1, as does a failed flow.

    python3 flow/run.py                 (run from anywhere; signoff runs it as the bench `flow`; make flow)
    python3 flow/run.py --parse DIR     read the reports of a finished run in DIR (its WORK_HOME) and run nothing
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, DESIGN, VARIANT = "sky130hd", "mdll_ctrl", "base"
CORNERS = ("slow", "fast")       # flow/config.mk's CORNERS


class FlowError(Exception):
    pass


def design_dirs(work):
    """The flow's logs, reports, results and objects folders of this design under WORK_HOME = work."""
    return {kind: Path(work) / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results", "objects")}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------ parsers (each takes the text of one file)
def drc_log_count(text):
    """The detailed router's last 'Number of violations = N' (DRT-0199) in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the detailed-route log has no 'Number of violations' line (DRT-0199)")
    return int(counts[-1])


def drc_report_count(text):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt, empty when clean): one
    'violation type:' line each; any other first line of an entry does not parse."""
    n = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            n += 1
        elif not re.match(r"^(srcs:|comment:|bbox\s*=|congestion information:)", s):
            raise FlowError(f"unparsed line in the DRC report: {s[:80]!r}")
    return n


_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def path_slacks(text, where):
    """The slack of every path in a report_checks text; each path's 'Startpoint:' must end in a slack line."""
    starts = len(re.findall(r"^Startpoint:", text, re.M))
    slacks = []
    for line in text.splitlines():
        if "slack (" in line:
            m = _SLACK.match(line)
            if not m:
                raise FlowError(f"unparsed slack line in {where}: {line.strip()[:80]!r}")
            v = float(m.group(1))
            if (v < 0) != (m.group(2) == "VIOLATED"):
                raise FlowError(f"slack {v} marked {m.group(2)} in {where}")
            slacks.append(v)
    if starts != len(slacks):
        raise FlowError(f"{where}: {starts} paths but {len(slacks)} slack lines (a cut report?)")
    return slacks


def corner_slacks(text, corners=CORNERS):
    """{(corner, 'setup'|'hold'): worst slack} from 6_corners.rpt (flow/corners.tcl): a section for each corner and
    check, each with at least one path of that corner, and the file's end marker."""
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "== end":
        raise FlowError("the corners report has no end marker (a cut file?)")
    sections, cur = {}, None
    for line in lines[:-1]:
        m = re.match(r"^== corner (\S+) (setup|hold)\s*$", line)
        if m:
            cur = (m.group(1), m.group(2))
            if cur in sections:
                raise FlowError(f"the corners report has two sections for {cur[0]} {cur[1]}")
            sections[cur] = []
        elif line.startswith("=="):
            raise FlowError(f"unparsed marker in the corners report: {line[:80]!r}")
        elif cur is None:
            if line.strip():
                raise FlowError(f"text before the first section of the corners report: {line[:80]!r}")
        else:
            sections[cur].append(line)
    out = {}
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in sections:
                raise FlowError(f"the corners report has no section for {corner} {check}")
            body = "\n".join(sections[(corner, check)])
            where = f"the corners report, {corner} {check}"
            named = re.findall(r"^Corner: (\S+)\s*$", body, re.M)
            if any(n != corner for n in named):
                raise FlowError(f"{where}: a path of another corner ({sorted(set(named))})")
            want = "min" if check == "hold" else "max"
            types = re.findall(r"^Path Type: (\S+)\s*$", body, re.M)
            if any(t != want for t in types):
                raise FlowError(f"{where}: a path of type {sorted(set(types))}, not {want}")
            slacks = path_slacks(body, where)
            if not slacks:
                raise FlowError(f"{where}: no path")
            out[(corner, check)] = min(slacks)
    return out


def finish_setup_slack(text):
    """The final report's 'worst slack max X' (its report_worst_slack section, over every corner)."""
    sec = re.search(r"^finish report_worst_slack\s*\n-+\s*\n(.*?)(?:\n=+\s*\n|\Z)", text, re.M | re.S)
    if not sec:
        raise FlowError("the final report has no report_worst_slack section")
    m = re.findall(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", sec.group(1), re.M)
    if len(m) != 1:
        raise FlowError("the final report's report_worst_slack section has no single 'worst slack max' line")
    return float(m[0])


def figures(work):
    """The three figures and each corner's slacks from a finished run under WORK_HOME = work."""
    d = design_dirs(work)
    log_n = drc_log_count(read(d["logs"] / "5_2_route.log"))
    rpt_n = drc_report_count(read(d["reports"] / "5_route_drc.rpt"))
    per = corner_slacks(read(d["reports"] / "6_corners.rpt"))
    fin = finish_setup_slack(read(d["reports"] / "6_finish.rpt"))
    setup = min(per[(c, "setup")] for c in CORNERS)
    if abs(fin - setup) > 0.006:                 # the final report prints two decimals
        raise FlowError(f"the corners report's worst setup slack {setup:.4f} ns is not the final report's {fin:.2f}")
    hold = min(per[(c, "hold")] for c in CORNERS)
    return {"drc_violations": max(log_n, rpt_n), "setup_slack_ns": setup, "hold_slack_ns": hold,
            "per_corner": per, "finish_setup": fin, "drc_log": log_n, "drc_report": rpt_n}


# ------------------------------------------------------------------ the run
def run_flow(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no flow at FLOW_HOME={flow_home}")
    work.mkdir(parents=True, exist_ok=True)
    for p in design_dirs(work).values():         # a fresh run: no stale report can be read
        shutil.rmtree(p, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={env['NUM_CORES']}"]
    log = work / "flow.log"
    t0 = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(cmd, cwd=work, env=env, stdout=fh, stderr=subprocess.STDOUT)
    minutes = (time.time() - t0) / 60
    if r.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            print(f"log: {line}".replace(" = ", " is "))
        raise FlowError(f"the flow stopped (make exit {r.returncode}; {log})")
    return minutes


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--parse", metavar="DIR", help="read a finished run's reports under DIR (WORK_HOME); run nothing")
    args = ap.parse_args()
    try:
        if args.parse:
            work, minutes = Path(args.parse).resolve(), None
        else:
            work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
            minutes = run_flow(work)
        f = figures(work)
    except FlowError as exc:
        print(f"FAIL: {exc}")
        return 1
    if minutes is not None:
        print(f"flow: {minutes:.1f} minutes on {os.environ.get('NUM_CORES', '2')} cores in {work}")
    for (corner, check), v in sorted(f["per_corner"].items()):
        print(f"corner {corner}: worst {check} slack {v:.4f} ns")
    print(f"final report: worst setup slack {f['finish_setup']:.4f} ns over both corners")
    print(f"detailed route: {f['drc_log']} violations in its log, {f['drc_report']} in its DRC report")
    print(f"drc_violations = {f['drc_violations']}")
    print(f"setup_slack_ns = {f['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
