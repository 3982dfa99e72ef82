"""The logic bench: the cocotb cases of mdll_ctrl (tb/test_mdll_ctrl.py) and of its fit (tb/test_mdll_fit.py) on
Icarus, and the reset test (tb/reset_test.sv). Prints

    failures = N          cases that failed (each is listed by name above it)
    unknown_outputs = N   output bits of mdll_ctrl unknown or floating after reset

A failing case is a figure, not an error. The script exits non-zero (and prints no figure) when the simulation
itself can't run: a missing tool or package, a build error, a simulator crash, a case missing from the results, an
unparsed line of the reset test.

    python3 tb/run_logic.py [--only CASE[,CASE]]   (run from anywhere; signoff runs it as the bench `logic`)
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RUNS = [("mdll_ctrl", "test_mdll_ctrl"), ("mdll_fit", "test_mdll_fit")]
SEED = 20261220                  # cocotb's random seed (the cases seed their own generators too)


class BenchError(Exception):
    pass


def cases_of(module):
    """The case names of a test module, read from its source (to find cases missing from the results)."""
    text = (TB / f"{module}.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


def run_cocotb(work, top, module, only):
    try:
        from cocotb.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {exc}") from exc
    build = work / top
    runner = get_runner("icarus")
    try:
        build.mkdir(parents=True, exist_ok=True)
        runner.build(verilog_sources=[str(p) for p in RTL], hdl_toplevel=top, build_dir=str(build), always=True,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=str(build / "build.log"))
    except (Exception, SystemExit) as exc:
        raise BenchError(f"Icarus build of {top} failed: {exc}") from exc
    want = [c for c in cases_of(module) if not only or c in only]
    if not want:
        return {}
    xml = build / "results.xml"
    if xml.exists():
        xml.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(TB), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(hdl_toplevel=top, test_module=module, test_dir=str(TB), build_dir=str(build),
                    results_xml=str(xml), extra_env=env, seed=SEED, testcase=",".join(want) if only else None,
                    log_file=str(build / "sim.log"))
    except (Exception, SystemExit) as exc:
        if not xml.exists():
            raise BenchError(f"the cocotb run of {top} did not finish: {exc}") from exc
    if not xml.exists():
        raise BenchError(f"the cocotb run of {top} wrote no results")
    results = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = tc.get("name")
        bad = tc.find("failure") is not None or tc.find("error") is not None
        results[name] = "fail" if bad else ("skipped" if tc.find("skipped") is not None else "pass")
    missing = [c for c in want if c not in results]
    if missing:
        raise BenchError(f"cases missing from the results of {top} (a crash? see {build / 'sim.log'}): {missing}")
    if any(r == "fail" for r in results.values()):
        # the reasons, from the simulator's log (' = ' spelt out, so that no line reads as a figure)
        for line in (build / "sim.log").read_text(errors="replace").splitlines():
            if re.search(r"(AssertionError|Error:|\bfailed\b)", line):
                print(f"log: {line.strip()}".replace(" = ", " is "))
    skipped = [c for c, r in results.items() if r == "skipped"]
    if skipped:
        raise BenchError(f"cases skipped in {top}: {skipped}")
    return {f"{top}.{c}": results[c] for c in want}


def run_reset_test(work):
    exe = work / "reset_test.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-s", "reset_test", str(TB / "reset_test.sv")] + [str(p) for p in RTL]
    b = subprocess.run(cmd, capture_output=True, text=True)
    if b.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{b.stdout}{b.stderr}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=work)
    print(r.stdout.replace(" = ", " is "), end="")
    if r.returncode != 0:
        raise BenchError(f"vvp failed on the reset test (exit {r.returncode}):\n{r.stderr}")
    m = re.findall(r"^reset_test: (\d+) output bits unknown after reset$", r.stdout, re.M)
    done = re.findall(r"^reset_test: done$", r.stdout, re.M)
    if len(m) != 1 or len(done) != 1:
        raise BenchError("the reset test printed no single result line and end line")
    return int(m[0])


def venv_python():
    """Run under the checkout's venv (make venv) when this interpreter lacks cocotb, as signoff may start us with
    the system python3; None when there is nothing better to run under."""
    try:
        import cocotb  # noqa: F401
        return None
    except ImportError:
        venv = ROOT / "build" / "venv"
        if (venv / "bin" / "python").exists() and Path(sys.prefix).resolve() != venv.resolve():
            return venv / "bin" / "python"
        return None


def main():
    venv = venv_python()
    if venv is not None:
        os.execv(str(venv), [str(venv), str(Path(__file__).resolve())] + sys.argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--only", default="", help="comma-separated case names (while working; CI runs all)")
    args = ap.parse_args()
    only = set(filter(None, args.only.split(",")))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 2
    unknown_cases = only - {c for _, module in RUNS for c in cases_of(module)}
    if unknown_cases:
        print(f"error: no such case: {sorted(unknown_cases)}", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        results = {}
        for top, module in RUNS:
            results.update(run_cocotb(work, top, module, only))
        unknown = run_reset_test(work)
    except BenchError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    failed = [c for c, r in results.items() if r != "pass"]
    for c, r in results.items():
        print(f"case {c}: {r}")
    print(f"cases run: {len(results)}, failed: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
