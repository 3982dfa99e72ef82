* ring: the MDLL's oscillator, injmux -> dcell1 -> dcell2 -> dcell3 with the twist (dcell3 out_n = fb_p), and a 5 fF
* wire load on every ring node until the drawn cells are extracted (architecture: first-cut wire loads).
* Defines only the ring; injmux and dcell come from their own files (signoff's leaves).
* Tail of every stage: (B0 + p0 + 2 p1 + 4 p2) x M tail units with B0 = 2, M = 6 (interfaces.md, tuning chain).
* Frequency plan, in mdll_core at vmid (signoff sim ring, after LR-2/LR-3): I_vc 5.9 uA (code 8) .. 10.6 uA (code 119):
* band 0 code 8 292 / 292 / 306 MHz, band 7 code 119 1209 / 1064 / 1412 MHz at tt / ss / ff (DR-6 asks 1.25 GHz at
* tt: missed by 3 %); 800 MHz near band 4 code 64 at tt. en low: 0.5 nA, all outputs high (first cut).
.subckt ring ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS
XMUX fb_p fb_n ref_p ref_n sel_p sel_n mx_p mx_n vc p2 p1 p0 en VDD VSS injmux
* Neutralization of the mux's idle ref pair (design review LR-1): an input pair that is switched off still couples
* its gates' edges into the mux output through its gate-drain capacitance, 1.6 fF a side (charge run of the ref
* pair, then W = 6 L = 0.3, tt, outputs held; the twins follow injmux's pair). refbuf's falling edge lands mid-cycle while the mux is on fb and moved a ring period by
* 25 to 50 ps (benches/mux_match.py, tt, before this). The ref pair gets a twin of the same device with its gates
* crossed (ref_n drives the device on out_n, as ref_p drives injmux's XMR1) and its sources on their own floating
* node, so it carries no current and cancels the coupling (residual 0.01 fF in the charge run). That node carries
* the junctions of the ref pair's select switches too: the idle pair's floating source node shares its charge with
* whichever output its on device reaches, which without it still moved a period by 47 ps (mux_match, tt). The fb
* pair gets no twin: two more gates on each fb wire cost 13 % of the ring's frequency (band 2 code 119, tt).
* This belongs inside injmux (where the ref pair's sources could instead be tied high while it is idle).
XNR1 mx_n ref_n nrs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ = injmux XMR1, gate crossed
XNR2 mx_p ref_p nrs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ = injmux XMR2, gate crossed
XNRS nrs VSS VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58       $ off: the drain junctions of XMSR and XMSR2 (24 + 3 um) on the ref pair's sources
XD1 mx_p mx_n ph_p ph_n vc p2 p1 p0 en VDD VSS dcell
XD2 ph_p ph_n d2_p d2_n vc p2 p1 p0 en VDD VSS dcell
XD3 d2_p d2_n fb_n fb_p vc p2 p1 p0 en VDD VSS dcell
CWmx_p mx_p VSS 5f    $ wire load
CWmx_n mx_n VSS 5f    $ wire load
CWph_p ph_p VSS 5f    $ wire load
CWph_n ph_n VSS 5f    $ wire load
CWd2_p d2_p VSS 5f    $ wire load
CWd2_n d2_n VSS 5f    $ wire load
CWfb_p fb_p VSS 5f    $ wire load
CWfb_n fb_n VSS 5f    $ wire load
.ends ring
