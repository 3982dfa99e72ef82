* outbuf_duty: duty cycle at the forwarding driver (kit inv_16 + 20 fF) from an ideal ring-level differential clock
* at 800 MHz; outbuf supply current, driver current, input load, and the en-low state. The driver adds the corner
* header (and, for the mismatch row, MC_MM_SWITCH=1 with a seed) and outbuf.
* Inputs: high VDD - 0.1 V, low 0.4 V, 125 ps ramps (10-90 % 100 ps), complementary, crossing at 1.05 V
* (docs/interfaces.md, ring-level signals); 24 cycles, then both high, as a stopped ring leaves them. en high to
* 22 ns, then low; oe (clock enable) high from 0.1 ns.
.param f=800e6 tper={1/f} trf=125p vhi={vdd-0.1} vlo=0.4
VBUF vbuf 0 {vdd}
VDRV vdrv 0 {vdd}
VEN en 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
* oe (the clock enable) low at the operating point, high from 0.1 ns: the gate passes the clock from the first
* whole low phase of in_p
VOE oe 0 pwl(0 0 0.1n 0 0.15n {vdd})
VP in_p 0 pulse({vhi} {vlo} 0.2n {trf} {trf} {tper/2-trf} {tper} 24)
VN in_n 0 pulse({vhi} {vlo} {0.2n+tper/2} {trf} {trf} {tper/2-trf} {tper} 24)
XB in_p in_n en oe out vbuf 0 outbuf
XD out 0 0 vdrv vdrv y sky130_fd_sc_hd__inv_16
CL y 0 20f
.tran 5p 40n
.control
set num_threads=1
option method=trap
run
meas tran vdd_v avg v(vbuf) from=0 to=1n
let vm = 0.5*vdd_v
* duty at the inv_16 output over one period after 12 cycles of settling
* input crossing (in_p rising through in_n); 1 mV off zero because the ideal ramps cross exactly on a time point
let vdiff = v(in_p) - v(in_n)
meas tran tin when vdiff=1m rise=12
meas tran tr1 when v(y)=$&vm rise=1 td=$&tin
meas tran tf1 when v(y)=$&vm fall=1 td=$&tr1
meas tran tr2 when v(y)=$&vm rise=1 td=$&tf1
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
let period_ps = (tr2 - tr1)*1e12
* delay from the input crossing (in_p rising) to the inv_16 output falling (it inverts)
meas tran tyf when v(y)=$&vm fall=1 td=$&tin
let dly_ps = (tyf - tin)*1e12
print duty_pct period_ps dly_ps
* input load of in_p: charge drawn over one rising ramp (vhi - vlo)
meas tran tpr when vdiff=1m rise=12
let tq0 = tpr - 0.1n
let tq1 = tpr + 0.3n
meas tran qin integ i(VP) from=$&tq0 to=$&tq1
let cin_ff = abs(qin)/(vdd_v - 0.5)*1e15
print cin_ff
* supply: outbuf alone, and the inv_16 with its 20 fF, over 10 periods
meas tran ibuf avg i(VBUF) from=7.7n to=20.2n
meas tran idrv avg i(VDRV) from=7.7n to=20.2n
let idd_ma = -ibuf*1e3
let idrv_ma = -idrv*1e3
print idd_ma idrv_ma
* en low: out held low while the inputs still toggle (22-30 ns), then leakage with the inputs static (35-40 ns)
meas tran vout_en_low_v max v(out) from=23n to=40n
meas tran istb avg i(VBUF) from=35n to=40n
let idd_stby_ua = -istb*1e6
print vout_en_low_v idd_stby_ua
.endc
.end
