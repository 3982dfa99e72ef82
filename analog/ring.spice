* ring: the MDLL's oscillator, injmux -> dcell1 -> dcell2 -> dcell3 with the twist (dcell3 out_n = fb_p), and a 5 fF
* wire between cells on every ring node: 2 fF, about 20 um of met1/met2 from one cell's output to the next one's
* input when the four cells sit side by side (estimate); the wiring inside injmux and dcell is in their extracted
* netlists (the drawn cells, layout/).
* Defines only the ring; injmux and dcell come from their own files (signoff's leaves).
* Tail of every stage: (B0 + p0 + 2 p1 + 4 p2) x M tail units with B0 = 3, M = 6 (interfaces.md, tuning chain).
* On the drawn cells (B0 = 2, latch W = 4) the ring bench at ss read fmax 761.2 MHz, band overlap 8.80 MHz, loop
* range 3.72 % (lead's run): band 7 went flat because its tail legs left saturation (tail node 0.12 to 0.29 V at
* 11.5 uA a unit, the ring alone at ss: design runs build/diag/base). B0 = 3 and the latch at W = 8 in injmux and
* dcell: fmin 276.6 / 284.6 / 304.8 MHz, fmax 848.6 / 978.0 / 1133.1 MHz, overlap 38.2 / 63.3 / 82.1 MHz, loop range
* 4.16 / 8.14 / 14.16 % at ss / tt / ff (estimate: the extracted netlists with those devices changed, their own
* wiring not extracted; design runs build/diag/bench_wx8b3_ss, _tt, _ff). The figures below are
* the schematic's before the drawn cells.
* Frequency plan, in mdll_core at vmid (signoff sim ring, after LR-2/LR-3): I_vc 5.9 uA (code 8) .. 10.6 uA (code 119):
* band 0 code 8 292 / 292 / 306 MHz, band 7 code 119 1209 / 1064 / 1412 MHz at tt / ss / ff (DR-6 asks 1.25 GHz at
* tt: missed by 3 %); 800 MHz near band 4 code 64 at tt. en low: 0.5 nA, all outputs high (first cut).
* The mux's idle ref pair needs no crossed twins here any more (design review LR-1): injmux cuts its gates from ref
* while it is idle. The twins cost 8 % of the frequency (band 4 code 56, tt: 814 MHz with them, 884 without;
* benches/mux_match.py's sweep, build/run/hS/mmA_base_tt and mmB_tg_tt). Ring bench without them, tt: band 0 code 8
* 314 MHz, band 7 code 119 1363 MHz, band overlap 49.3 MHz, loop range 9.27 %; ss: 315 / 1193 MHz, 28.4 MHz, 4.63 %
* (design runs, build/run/hS/ring_tt2, ring_ss1; ff not run since the change).
.subckt ring ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS
XMUX fb_p fb_n ref_p ref_n sel_p sel_n mx_p mx_n vc p2 p1 p0 en VDD VSS injmux
XD1 mx_p mx_n ph_p ph_n vc p2 p1 p0 en VDD VSS dcell
XD2 ph_p ph_n d2_p d2_n vc p2 p1 p0 en VDD VSS dcell
XD3 d2_p d2_n fb_n fb_p vc p2 p1 p0 en VDD VSS dcell
CWmx_p mx_p VSS 2f    $ wire between cells (estimate)
CWmx_n mx_n VSS 2f    $ wire between cells (estimate)
CWph_p ph_p VSS 2f    $ wire between cells (estimate)
CWph_n ph_n VSS 2f    $ wire between cells (estimate)
CWd2_p d2_p VSS 2f    $ wire between cells (estimate)
CWd2_n d2_n VSS 2f    $ wire between cells (estimate)
CWfb_p fb_p VSS 2f    $ wire between cells (estimate)
CWfb_n fb_n VSS 2f    $ wire between cells (estimate)
.ends ring
