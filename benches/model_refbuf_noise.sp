model bench, refbuf noise: white timing noise that the reference receiver adds to each rising reference edge (estimate)
* Filled in by benches/model_bench.py in three runs of this deck (the same circuit, other control lines):
*   clean   the receiver's periodic edge, every node written: the rising ref_p - ref_n crossing and the bias of
*           every node at the phases that the next runs use;
*   kicks   a charge kick (KICK into one node, 10 ps wide) on one reference edge at a time, node by node and phase by
*           phase (the kick sources sit inside refbuf's subcircuit): the crossing's shift over the charge is the
*           node's impulse sensitivity h(node, phase) in s/C; a null source with the same break points and no charge
*           takes out the shift that the break points alone make;
*   noise   one open copy of refbuf for each phase (its inner nodes made ports), every node held by a source at the
*           clean run's voltage at that phase, so each device sits at its bias on the edge; the held sources' currents
*           are the noise currents into the nodes, and a chain of CCVSs sums them weighted by h(node, phase): .noise of
*           that sum gives, device by device and with the correlation of a device's two nodes, the spectral density of
*           the crossing's shift. The driver integrates its white part (at 100 MHz) over the phases:
*           sigma_t^2 = int S(tau) / 2 dtau (the model's ref_edge_s). The receiver's flicker is not counted.
* refin: 100 MHz, 0 to VDD with 0.3 ns edges through 50 ohm and 1 pF of pad (as the loop bench); ref_p/ref_n 10 fF
* each, refclk 35 fF (as refbuf_delay.sp). Default sparse solver: KLU breaks .noise.
@HEADER@
@NETLIST@
.param tper=10n tedge=0.3n
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VOK bias_ok 0 {vdd}
VS src 0 pulse(0 {vdd} @T0@ {tedge/0.8} {tedge/0.8} {tper/2-tedge/0.8} {tper})
RS src refin 50
CPAD refin 0 1p
XR refin en bias_ok ref_p ref_n refclk vdd 0 refbuf
CLP ref_p 0 10f
CLN ref_n 0 10f
CLC refclk 0 35f
@HELD@
.option method=trap
.control
set num_threads=1
@CONTROL@
.endc
.end
