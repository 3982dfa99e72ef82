"""gm/ID and delay tables of the SKY130 devices that every block is sized from (`make tables`).

    python3 benches/tables.py            # tt
    python3 benches/tables.py tt ss ff   # the specification's three corners

For nfet_01v8 and pfet_01v8 at W = 1 um, L = 0.15 ... 2 um, Vds = VDD/2, source on bulk, against Vgs (|Vgs| for the
pfet): ID/W, gm/ID, gm, gds, cgg, fT = gm / (2 pi cgg), intrinsic gain gm/gds. And the delay of a CMOS inverter
(pfet twice the nfet width, L = 0.15 um) against width and fanout (1, 4), with the kit's inv_1 and inv_4 beside
it: 50 % delay in to out and 10-90 % output edges. Input edges come from a driver of the same cell that also drives
the fanout, so each stage sees the edge it would see in a chain; the fanout loads' own outputs are left open.
One ngspice run per table, one thread, in build/tables/run/; CSVs in build/tables/<table>_<corner>.csv.
Cite as e.g. "gm/ID = 12 (table nfet L=0.5)" or "FO4 42 ps (table inv Wn=0.84)".
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice                                          # noqa: E402
from measure import read_wrdata, crossings            # noqa: E402

OUT = spice.ROOT / "build" / "tables"
RUN = OUT / "run"
LENGTHS_UM = [0.15, 0.3, 0.5, 1.0, 2.0]
W_UM = 1.0
VGS_STEP_V = 0.01
INV_WN_UM = [0.42, 0.84, 1.68, 3.36, 6.72]            # 0.42 um is the kit's narrowest 1.8 V nfet
FANOUTS = [1, 4]
KIT_INVS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"]
PERIOD_NS = 2.0                                       # input clock of the delay bench; edges measured in cycle 2


def write_csv(path, columns, rows, fmt):
    with open(path, "w") as fh:
        fh.write(",".join(columns) + "\n")
        for r in rows:
            fh.write(",".join(f % v if isinstance(v, float) else str(v) for f, v in zip(fmt, r)) + "\n")


def mos_table(kind, corner):
    """Sweep |Vgs| 0..VDD for every L at once; one row per (L, Vgs)."""
    vdd = spice.vdd(corner)
    dev = f"sky130_fd_pr__{kind}"
    pol = "n" if kind.startswith("n") else "p"
    deck = [f"* {kind} gm/ID sweep at {corner}: W = {W_UM} um, Vds = VDD/2", spice.header(corner),
            f"Vsup s 0 {vdd}", f"Vd d 0 {vdd / 2}",
            "Vgs g 0 0" if pol == "n" else "Vgs s g 0"]  # pfet: gate = VDD - |Vgs|
    vecs = []
    for i, L in enumerate(LENGTHS_UM):
        src = "0" if pol == "n" else "s"
        deck.append(f"XM{i} d g {src} {src} {dev} w={W_UM} l={L}")
        vecs += [f"@m.xm{i}.m{dev}[{p}]" for p in ("id", "gm", "gds", "cgg")]
    deck += [".control", "set num_threads=1", "save " + " ".join(vecs),
             f"dc Vgs 0 {vdd + 1e-9} {VGS_STEP_V}", f"wrdata {kind}.dat " + " ".join(vecs), ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", RUN, name=f"{kind}_{corner}")
    vgs, cols = read_wrdata(RUN / f"{kind}.dat")
    cols = list(cols.values())
    rows, summary = [], []
    for i, L in enumerate(LENGTHS_UM):
        i_d, gm, gds, cgg = (np.abs(c) for c in cols[4 * i:4 * i + 4])
        i_d = np.maximum(i_d, 1e-18)
        ft = gm / (2 * np.pi * np.maximum(cgg, 1e-21))
        for k in range(len(vgs)):
            rows.append([L, vgs[k], i_d[k] / W_UM, gm[k] / i_d[k], gm[k], gds[k], cgg[k], ft[k] / 1e9,
                         gm[k] / max(gds[k], 1e-18)])
        strong = np.arange(len(vgs)) >= np.argmax(gm / i_d)     # above the gm/ID peak: off the leakage floor
        k = np.argmin(np.abs(gm / i_d - 10.0) + 1e3 * ~strong)
        summary.append(f"L={L}: {i_d[k] / W_UM * 1e6:.3g} uA/um {ft[k] / 1e9:.3g} GHz gain {gm[k] / gds[k]:.3g}")
    path = OUT / f"{kind}_{corner}.csv"
    write_csv(path, ["l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "gm_s", "gds_s", "cgg_f", "ft_ghz", "gain"],
              rows, ["%g", "%.3f", "%.5e", "%.4f", "%.5e", "%.5e", "%.5e", "%.4f", "%.4f"])
    print(f"{path.name}: {len(rows)} rows; at gm/ID = 10: " + "; ".join(summary))


def delay_table(corner):
    """Inverter delay and edges against width and fanout; all configurations side by side in one transient."""
    vdd = spice.vdd(corner)
    configs = [(f"n{wn}".replace(".", "p") + f"_fo{fo}", wn, fo) for wn in INV_WN_UM for fo in FANOUTS]
    configs += [(f"{c[-5:]}_fo{fo}", c, fo) for c in KIT_INVS for fo in FANOUTS]
    deck = [f"* inverter delay table at {corner}", spice.header(corner),
            ".subckt tab_inv a y vdd wn=1 wp=2",
            "XMN y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15",
            "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15", ".ends tab_inv",
            f"Vsup vdd 0 {vdd}", f"Vin in 0 pulse(0 {vdd} 0.2n 30p 30p {PERIOD_NS / 2 - 0.03}n {PERIOD_NS}n)"]
    for name, cell, fo in configs:
        def inv(inst, a, y):
            if isinstance(cell, str):
                return f"X{inst}_{name} {a} 0 0 vdd vdd {y} {cell}"
            return f"X{inst}_{name} {a} {y} vdd tab_inv wn={cell} wp={2 * cell}"
        deck.append(inv("drv", "in", f"a_{name}"))        # driver: sets a realistic input edge
        deck.append(inv("dut", f"a_{name}", f"y_{name}"))
        deck += [inv(f"dd{j}", f"a_{name}", f"zd{j}_{name}") for j in range(1, fo)]  # driver's other loads
        deck += [inv(f"ld{j}", f"y_{name}", f"zl{j}_{name}") for j in range(fo)]     # the fanout
    vecs = " ".join(f"v(a_{n}) v(y_{n})" for n, _, _ in configs)
    deck += [".options method=trap", ".control", "set num_threads=1",
             f"tran 1p {2 * PERIOD_NS}n 0 1p", f"wrdata inv_delay.dat {vecs}", ".endc", ".end"]
    text = "\n".join(deck) + "\n"
    text += spice.kit_cells(set(KIT_INVS))
    spice.run(text, RUN, name=f"inv_delay_{corner}")
    t, cols = read_wrdata(RUN / "inv_delay.dat")
    cols = list(cols.values())
    rows = []
    t0 = PERIOD_NS * 1e-9                               # second cycle: input rises at t0 + 0.2 ns
    for i, (name, cell, fo) in enumerate(configs):
        a, y = cols[2 * i], cols[2 * i + 1]

        def first(level, v, edge):
            c = crossings(t, v, level, edge)
            return c[c > t0][0]
        a_f, a_r = first(vdd / 2, a, "fall"), first(vdd / 2, a, "rise")   # a falls with in's rise
        tplh, tphl = first(vdd / 2, y, "rise") - a_f, first(vdd / 2, y, "fall") - a_r
        trise = first(0.9 * vdd, y, "rise") - first(0.1 * vdd, y, "rise")
        tfall = first(0.1 * vdd, y, "fall") - first(0.9 * vdd, y, "fall")
        wn, wp = (cell, 2 * cell) if not isinstance(cell, str) else (f"kit {cell[-5:]}", "kit")
        rows.append([name, wn, wp, fo] + [x * 1e12 for x in (tphl, tplh, (tphl + tplh) / 2, trise, tfall)])
    path = OUT / f"inv_delay_{corner}.csv"
    write_csv(path, ["cell", "wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tpd_ps", "trise_ps", "tfall_ps"],
              rows, ["%s", "%g", "%g", "%d"] + ["%.2f"] * 5)
    fo4 = {r[0]: r[6] for r in rows if r[3] == 4}
    print(f"{path.name}: {len(rows)} rows; FO4 tpd " +
          ", ".join(f"{k[:-4]} {v:.1f} ps" for k, v in fo4.items()))


def main(corners):
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        mos_table("nfet_01v8", corner)
        mos_table("pfet_01v8", corner)
        delay_table(corner)


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
