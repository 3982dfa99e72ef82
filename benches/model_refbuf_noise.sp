model bench, refbuf noise: timing noise that the reference receiver adds to each reference edge (estimate)
* The driver adds the corner header and the cells. refin: 100 MHz, 0 to VDD with 0.3 ns edges through 50 ohm and
* 1 pF of pad (as the loop bench); ref_p/ref_n 10 fF each, refclk 35 fF (as refbuf_delay.sp). Run 1 (dc): the input
* level where ref_p and ref_n cross. Run 2 (tran): refin's slope at that level, rising. Run 3 (.noise at it):
* the receiver's noise referred to refin (Vs), integrated from 100 kHz to 2 GHz; divided by refin's slope it is the
* rms timing noise of one edge. Default sparse solver: KLU breaks .noise.
.param tper=10n tedge=0.3n
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VOK bias_ok 0 {vdd}
VS src 0 dc 0 ac 1 pulse(0 {vdd} 2n {tedge/0.8} {tedge/0.8} {tper/2-tedge/0.8} {tper})
RS src refin 50
CPAD refin 0 1p
XR refin en bias_ok ref_p ref_n refclk vdd 0 refbuf
CLP ref_p 0 10f
CLN ref_n 0 10f
CLC refclk 0 35f
.control
set num_threads=1
option method=trap
let vdd_v = @vdd[dc]
dc VS 0 $&vdd_v 0.001
let vdiff = v(ref_p) - v(ref_n)
meas dc vin_dc when vdiff=0 cross=1
print vin_dc
set vinx = "$&vin_dc"
tran 2p 25n 0 5p
meas tran tin when v(refin)=$vinx rise=2
let dvin = deriv(v(refin))
meas tran dvdt find dvin at=tin
let slope_v_per_ns = abs(dvdt) / 1e9
print slope_v_per_ns
alter VS dc = $vinx
noise v(ref_p, ref_n) VS dec 20 100k 2G
setplot noise2
let vin_noise_uv = inoise_total * 1e6
print vin_noise_uv
.endc
.end
