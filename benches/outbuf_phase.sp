outbuf phase bench: outbuf driven by a ring-level fb whose high or low phase is cut short, and its clock enable
* Filled in by benches/outbuf_phase.py: the corner's models and cells, and the fb waveforms as PWL points (ring-level
* levels and edges of the corner, the ring's own as the outbuf bench's ring gives them; see the script).
* XA: fb with one high phase and one low phase cut to T/4 and one of each to 0.4 T (every later edge moved early by
* the cut, as an early injected edge moves the ring), oe high from 0.1 ns. XE0..XE7: a steady fb, oe rising at one
* eighth of a period apart and falling again 8 periods later at the same offsets. Every out drives the forwarding
* driver sky130_fd_sc_hd__inv_16 with 20 fF, as in mdll_core's benches. The script reads the out edges (wrdata).
@HEADER@
@NETLIST@
.option method=trap klu
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfp fb_p 0 pwl(@FBP@)
Vfn fb_n 0 pwl(@FBN@)
Vsp fs_p 0 pwl(@FSP@)
Vsn fs_n 0 pwl(@FSN@)
Voa oea 0 pwl(0 0 0.1n 0 0.15n {vdd})
XA fb_p fb_n en oea outa vdd 0 outbuf
XDA outa 0 0 vdd vdd ya sky130_fd_sc_hd__inv_16
CA ya 0 20f
@ENABLES@
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata phase.dat v(fb_p) v(fb_n) v(fs_p) v(fs_n) v(outa) v(ya) @OUTS@
.endc
.end
