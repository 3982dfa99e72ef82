model bench, ISF: the ring (analog/ring.spice) free-running at the N = 8 preset, with charge kicks into fb_p
* Filled in by benches/model_bench.py: the corner's models and cells, the band, the tail gate vc that mdll_core
* settled at with vctrl at vmid (the model bench's pick run), and the run's length and step (200 steps a period).
* The driver adds the kick source (KICK_Q_C at each of the kick times) into the ring's subcircuit at fb_p. The ring
* runs alone here, as a run on mdll_core would take ten times as long: the loads that mdll_core hangs on its nodes
* are capacitors of 5 fF a receiver pin (interfaces.md: at most 5 fF a pin): on fb, outbuf, selcnt's window receiver
* and the PFD's replica mux; on mx, selcnt's window receiver; on ph, the PFD's receiver (mdll_core as of 20 Dec). The select is held on fb (the ring runs
* free; ref sits at ring-level static levels, as in ring_freq.sp); a start condition (.ic) sets it going. The bench prints this ring's period beside mdll_core's.
@HEADER@
@NETLIST@
.option method=trap klu
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vp2 p2 0 @P2@
Vp1 p1 0 @P1@
Vp0 p0 0 @P0@
Vvc vc 0 @VC@
Vrp ref_p 0 0.45
Vrn ref_n 0 {vdd-0.1}
Vsp sel_p 0 0
Vsn sel_n 0 {vdd}
Xring ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n vdd 0 ring
CLfbp fb_p 0 15f
CLfbn fb_n 0 15f
CLmxp mx_p 0 5f
CLmxn mx_n 0 5f
CLphp ph_p 0 5f
CLphn ph_n 0 5f
.ic v(fb_p)={vdd} v(fb_n)=0
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata isf.txt v(fb_p) v(fb_n) v(xring.d2_p) v(xring.d2_n) v(vc) v(vc)
.endc
.end
