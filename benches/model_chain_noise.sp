model bench, tuning chain noise: bias + dac + vi at the preset code, noise at vc referred to vctrl (.noise)
* Filled in by benches/model_bench.py: the corner's models and cells, the bias, dac and vi instances as mdll_core
* wires them, the code, and the number of tail units that vc drives (the ring's tail legs at the preset band: they
* load vc, and their own noise belongs to the ring's run).
* Written: onoise_spectrum (the noise at vc) and inoise_spectrum (divided by the gain from vctrl to vc); the driver
* divides the noise at vc by the gain at the lowest frequency, so the vc node's own pole stays in the spectrum: the
* vctrl noise that would move the ring as the chain's own noise does (bias, DAC and vi devices all count). vmid comes
* from bias, vctrl is held at vmid.
* Default sparse solver: KLU breaks .noise.
@HEADER@
@NETLIST@
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en 0 {vdd}
* the tuning chain's instances as mdll_core wires them (copied from its subcircuit by the driver)
@CHAIN@
* the pump's bias input: a stand-in for the pump's diode, so the bias block's pump output has its compliance
Vcpo ibias_cp 0 {vdd/2}
Vtl tl 0 {vdd/2}
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=@UNITS@ mult=@UNITS@ ad=0.29 as=0.29 pd=2.58 ps=2.58
* vctrl = vmid (Ectrl) plus the ac input of Vctrl (through Eac), .noise's input
Ectrl vx 0 vmid 0 1
Vctrl vin 0 dc 0 ac 1
Eac vctrl vx vin 0 1
Vc6 c6 0 @C6@
Vc5 c5 0 @C5@
Vc4 c4 0 @C4@
Vc3 c3 0 @C3@
Vc2 c2 0 @C2@
Vc1 c1 0 @C1@
Vc0 c0 0 @C0@
.control
set num_threads=1
op
print v(vmid) v(vc) v(vctrl)
noise v(vc) Vctrl dec 10 1k 1G
setplot noise1
wrdata chain_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
