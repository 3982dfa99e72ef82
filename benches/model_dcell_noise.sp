model bench, ring noise: the noise current into one ring node at the ring's bias points along its cycle (.noise)
* Filled in by benches/model_bench.py: the corner's models and cells, the band and tail gate vc of the point the ISF
* run measured, and for each bias point the four terminal voltages of the third delay cell (in_p = d2_p, in_n = d2_n,
* out_p = fb_n, out_n = fb_p, read from that run). Every terminal is held by a source, so the devices' noise
* currents at out_n (the ring node fb_p, where the ISF's kicks went) all flow in Von; Hsense turns that current into
* a voltage (1 V per A) for .noise. Default sparse solver: KLU breaks .noise.
@HEADER@
@NETLIST@
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vp2 p2 0 @P2@
Vp1 p1 0 @P1@
Vp0 p0 0 @P0@
Vvc vc 0 @VC@
Vip in_p 0 dc {vdd/2} ac 1
Vin in_n 0 {vdd/2}
Vop out_p 0 {vdd/2}
Von out_n 0 {vdd/2}
X1 in_p in_n out_p out_n vc p2 p1 p0 en vdd 0 dcell
Hsense isense 0 Von 1
Rsense isense 0 1e6
.control
set num_threads=1
@POINTS@
.endc
.end
