selcnt speed bench: the counter's division at the ring's top frequency (inj_en low, as in calibration)
* Ideal ring-level fb and mx (high vdd-0.1 V, low 0.4 V, edges a fifth of the period, 10-90 %), start on the
* ref edge at tst, then 8 divisions. Prints div_ratio (fb periods per divout period, mean over 5 divisions after
* the first) and div_min/div_max (shortest and longest of those divisions, in fb periods: a missed or extra count
* shows there), and idd_ua.
.param ndiv=6 tper=0.5n nsel1=0 nsel0=0 injen=0
.param tst=30n tedge={tper/5*1.25} vlo=0.4 vhi={vdd-0.1}
.param tdfb={tst - tedge/2 - floor((tst - tedge/2)/tper)*tper}
.param tdmx={tst - 3*tper/8 - tedge/2 - floor((tst - 3*tper/8 - tedge/2)/tper)*tper}
.param tstop={tst + 6*ndiv*tper + tper}
.csparam tper={tper}
.csparam tst={tst}
.csparam vsup={vdd}
.option method=trap
Vdd vdd 0 {vdd}
Vfbp ck_p 0 pulse({vlo} {vhi} {tdfb} {tedge} {tedge} {tper/2-tedge} {tper})
Vfbn ck_n 0 pulse({vhi} {vlo} {tdfb} {tedge} {tedge} {tper/2-tedge} {tper})
Vmxn ph_n 0 pulse({vlo} {vhi} {tdmx} {tedge} {tedge} {tper/2-tedge} {tper})
Vmxp ph_p 0 pulse({vhi} {vlo} {tdmx} {tedge} {tedge} {tper/2-tedge} {tper})
Vref ref 0 pulse(0 {vdd} {10n-25p} 50p 50p {5n-50p} 10n)
Vn1 n1 0 {nsel1*vdd}
Vn0 n0 0 {nsel0*vdd}
Ven en 0 {vdd}
Vinj inj_en 0 {injen*vdd}
Vstart start_n 0 pwl(0 0 20.5n 0 20.6n {vdd})
Xdut ck_p ck_n ph_p ph_n ref n1 n0 en inj_en start_n sel_p sel_n pd_en divout vdd 0 selcnt
Csp sel_p 0 10f
Csn sel_n 0 10f
Cpd pd_en 0 5f
Cdv divout 0 10f
.tran {tper/50} {tstop} 0 {tper/50}
.control
set num_threads=1
save v(divout) i(Vdd)
run
let vh = vsup/2
meas tran t1 when v(divout)=$&vh rise=1 td=$&tst
let tlast = t1
let dmin = 1e3
let dmax = 0
let k = 2
repeat 5
  meas tran tk when v(divout)=$&vh rise=$&k td=$&tst
  let d = (tk - tlast)/tper
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let tlast = tk
  let k = k + 1
end
let div_ratio = (tlast - t1)/(5*tper)
let div_min = dmin
let div_max = dmax
print div_ratio div_min div_max
meas tran iavg avg i(Vdd) from=$&t1 to=$&tlast
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
