* ring: the MDLL's oscillator, injmux -> dcell1 -> dcell2 -> dcell3 with the twist (dcell3 out_n = fb_p), and a 5 fF
* wire load on every ring node until the drawn cells are extracted (architecture: first-cut wire loads).
* Defines only the ring; injmux and dcell come from their own files (signoff's leaves).
* Tail of every stage: (B0 + p0 + 2 p1 + 4 p2) x M tail units with B0 = 2, M = 6 (interfaces.md, tuning chain).
* Frequency plan at tt, ideal I_vc, real loads (benches/ring_freq.sp): I_vc 6.5 uA (code 8) .. 17 uA (code 119):
* band 0 345 MHz .. band 7 1254 MHz; 800 MHz at band 3, 8.5 uA with 0.92 mA. en low: 0.5 nA, all outputs high.
.subckt ring ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS
XMUX fb_p fb_n ref_p ref_n sel_p sel_n mx_p mx_n vc p2 p1 p0 en VDD VSS injmux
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
