"""The loop's response to the reference step, transistors against the loop model, from loop bench run folders:
    build/venv/bin/python docs/plots/step_response.py OUT.png CORNER RUN_FOLDER [CORNER RUN_FOLDER ...]
Each run folder is one of `benches/run.py loop --dir FOLDER` (its loop/loop.dat, start, cp, pfd and detector
folders); the model is the one the bench's step_match builds (model/params.py) from that folder's block figures.
The error about its settled value per reference cycle from the step's comparison on, and the title names the runs."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import detector  # noqa: E402
import mdll  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402


def figures_of(log):
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = spice._FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def responses(folder, corner):
    """(transistors' errors, the model's errors) about their settled values, from the step's comparison on."""
    folder = Path(folder)
    vdd = spice.vdd(corner)
    f = figures_of(next(sorted(folder.glob("start_b*_c*"))[-1].glob("*.log")))
    chk = sorted(folder.glob("start0_b*_c*"))
    c0 = figures_of(next(chk[-1].glob("*.log"))) if chk else f
    sp = dict(f0_mhz=c0["f_0"], vmid_v=c0["vmid0_0"], kt_rel_per_v=(f["f_2"] - f["f_1"]) / 0.1 / ((f["f_2"] + f["f_1"]) / 2))
    iup, idn = run.pump_at_vmid(folder / "cp", vdd)
    cp, pf = figures_of(folder / "cp" / "cp.log"), figures_of(folder / "pfd" / "pfd.log")
    dfold = folder / "detector"
    det = detector.figures(dfold / "detector_free.txt", dfold / "detector_step.txt")
    det["c_loop_f"] = figures_of(dfold / "detector.log")["c_loop_f"]
    rf = figures_of(next((folder / "detector_ring").glob("*.log")))
    vm = round(vdd / 2, 4)
    pts = [(rf[f"vctrl_{i}"], rf[f"f_{i}"]) for i in range(len(detector.RING_DV))]
    pts += [(vm - 0.05, f["f_1"] * 1e6), (vm + 0.05, f["f_2"] * 1e6)]
    det["ring_curve"] = tuple(np.array(x) for x in zip(*sorted(pts)))
    figs, _, trace = run.analyse_loop(folder / "loop" / "loop.dat", 10e-9, vdd, icp_a=(iup, idn), c_loop_f=det["c_loop_f"])
    meas = run.loop_meas(sp, dict(icp_up_a=iup, icp_dn_a=idn, leak_na=cp["leak_na"]),
                         dict(t_ov_ns=pf["t_ov_ns"], pfd_offset_ps=pf["pfd_offset_ps"]), det)
    p = __import__("params").loop_params(run.N_LOOP, meas, vdd)
    js = run.STEP_AT - 1
    r = mdll.run_loop(p, run.CYCLES - 1, figs["first_err_raw_ps"] * 1e-12, step_at=js, step_s=run.STEP_PS * 1e-12, seed=1)
    e_t = trace["err"]
    return (e_t[js:] - np.mean(e_t[-20:])) * 1e12, (r.e_s[js:] - np.mean(r.e_s[-20:])) * 1e12


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out, pairs = argv[0], list(zip(argv[1::2], argv[2::2]))
    fig, axs = plt.subplots(1, len(pairs), figsize=(4 * len(pairs), 3), squeeze=False)
    for ax, (corner, folder) in zip(axs[0], pairs):
        ut, um = responses(folder, corner)
        k = np.arange(len(ut))
        ax.plot(k[:16], ut[:16], "o-", ms=3, label="transistors")
        ax.plot(k[:16], um[:16], "s--", ms=3, label="model (step_match's)")
        ax.set_title(f"{corner}: {Path(folder).relative_to(ROOT) if Path(folder).is_absolute() else folder}", fontsize=8)
        ax.set_xlabel("reference cycle from the step")
        ax.set_ylabel("error less settled (ps)")
        ax.grid(True)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
