selcnt window bench: start on a ref edge, then three windows; sel and pd_en edges against fb edges, division
* Ideal ring: fb and mx as ring-level differential pulses shaped as the first-cut ring's (high vdd-0.1 V, low 0.5 V;
* every wire rises slowly and falls fast: ramps of trs = 560 ps and trf = 190 ps, 450 and 150 ps 10-90 %, so each
* differential crossing comes tx = trs trf / (trs + trf) after both wires start to move), in the phase order of
* docs/interfaces.md: mx_n rises 3T/8 before fb_p. sel loads: 35 fF each, an estimate of the injmux select switch
* (W = 24 um nfet gate with overlaps). The start ref edge at tst is a virtual
* fb_p rising edge (the injected one), so fb_p rises at tst + k T. ndiv and tper are set by the driver, with n1 n0.
* Prints: sel_open_ps (least time sel_p opens before the fb_p edge it surrounds), sel_close_ps (least time it
* closes after), sel_margin_ps (least distance of any sel_p or sel_n edge from any fb crossing), seln_lag_ps (the
* largest time between a sel_p edge and the sel_n edge of the same window end), pd_open_ps, pd_close_ps,
* start_sel_ps (sel_p fall after the start ref edge), first_win_edges (fb_p edges from start to the first window),
* div_ratio (fb periods between two divout rises), idd_ua (mean supply current over the three windows).
.param ndiv=8 tper=1.25n nsel1=1 nsel0=0 injen=1
.param tst=30n trs=560p trf=190p vlo=0.5 vhi={vdd-0.1}
.param tx={trs*trf/(trs+trf)}
.param tdfb={tst - tx - floor((tst - tx)/tper)*tper}
.param tdmx={tst - 3*tper/8 - tx - floor((tst - 3*tper/8 - tx)/tper)*tper}
.param tstop={tst + 3*ndiv*tper + tper}
.csparam tper={tper}
.csparam ndiv={ndiv}
.csparam tst={tst}
.csparam vsup={vdd}
.csparam tstop={tstop}
.option method=trap
Vdd vdd 0 {vdd}
Vfbp ck_p 0 pulse({vlo} {vhi} {tdfb} {trs} {trf} {tper/2-trs} {tper})
Vfbn ck_n 0 pulse({vhi} {vlo} {tdfb} {trf} {trs} {tper/2-trf} {tper})
Vmxn ph_n 0 pulse({vlo} {vhi} {tdmx} {trs} {trf} {tper/2-trs} {tper})
Vmxp ph_p 0 pulse({vhi} {vlo} {tdmx} {trf} {trs} {tper/2-trf} {tper})
Vref ref 0 pulse(0 {vdd} {10n-25p} 50p 50p {5n-50p} 10n)
Vn1 n1 0 {nsel1*vdd}
Vn0 n0 0 {nsel0*vdd}
Ven en 0 {vdd}
Vinj inj_en 0 {injen*vdd}
Vstart start_n 0 pwl(0 0 20.5n 0 20.6n {vdd})
Xdut ck_p ck_n ph_p ph_n ref n1 n0 en inj_en start_n sel_p sel_n pd_en divout vdd 0 selcnt
Csp sel_p 0 35f
Csn sel_n 0 35f
Cpd pd_en 0 5f
Cdv divout 0 10f
.tran 5p {tstop} 0 5p
.control
set num_threads=1
save v(sel_p) v(sel_n) v(pd_en) v(divout) v(ck_p) v(ck_n) i(Vdd)
run
let vh = vsup/2
let tq = tper/4
* start: sel_p falls after the start ref edge
meas tran tsf when v(sel_p)=$&vh fall=1
let start_sel_ps = (tsf - tst)*1e12
print start_sel_ps
* three windows: sel_p and pd_en rise and fall around the fb_p edge they surround
let so = 1
let sc = 1
let po = 1
let pc = 1
let mg = 1
let lg = 0
let k = 1
repeat 3
  let kf = k + 1
  meas tran tso when v(sel_p)=$&vh rise=$&k
  meas tran tsc when v(sel_p)=$&vh fall=$&kf
  meas tran tpo when v(pd_en)=$&vh rise=$&k
  meas tran tpc when v(pd_en)=$&vh fall=$&k
  meas tran tfb when v(ck_p)=v(ck_n) rise=1 td=$&tso
  if k = 1
    let first_win_edges = (tfb - tst)/tper
    print first_win_edges
  end
  if tfb - tso < so
    let so = tfb - tso
  end
  if tsc - tfb < sc
    let sc = tsc - tfb
  end
  if tfb - tpo < po
    let po = tfb - tpo
  end
  if tpc - tfb < pc
    let pc = tpc - tfb
  end
* distance of each sel edge from the nearest fb crossing (the one after it and the one before that)
* (the later of the two crossings after t - 0.75 T that precede t, and the first one after t)
  meas tran ta when v(ck_p)=v(ck_n) cross=1 td=$&tso
  let tb0 = tso - 0.75*tper
  meas tran tb1 when v(ck_p)=v(ck_n) cross=1 td=$&tb0
  meas tran tb2 when v(ck_p)=v(ck_n) cross=2 td=$&tb0
  let tb = tb1
  if tb2 < tso
    let tb = tb2
  end
  let mg = min(mg, min(ta - tso, tso - tb))
  meas tran ta when v(ck_p)=v(ck_n) cross=1 td=$&tsc
  let tb0 = tsc - 0.75*tper
  meas tran tb1 when v(ck_p)=v(ck_n) cross=1 td=$&tb0
  meas tran tb2 when v(ck_p)=v(ck_n) cross=2 td=$&tb0
  let tb = tb1
  if tb2 < tsc
    let tb = tb2
  end
  let mg = min(mg, min(ta - tsc, tsc - tb))
* sel_n's edges (its fall as the window opens, its rise as it closes): the same distance from fb, and their lag
* behind sel_p's (injmux hands the tail over between the two select switches in that lag)
  meas tran tno when v(sel_n)=$&vh fall=$&k
  meas tran tnc when v(sel_n)=$&vh rise=$&kf
  let lg = max(lg, max(abs(tno - tso), abs(tnc - tsc)))
  meas tran ta when v(ck_p)=v(ck_n) cross=1 td=$&tno
  let tb0 = tno - 0.75*tper
  meas tran tb1 when v(ck_p)=v(ck_n) cross=1 td=$&tb0
  meas tran tb2 when v(ck_p)=v(ck_n) cross=2 td=$&tb0
  let tb = tb1
  if tb2 < tno
    let tb = tb2
  end
  let mg = min(mg, min(ta - tno, tno - tb))
  meas tran ta when v(ck_p)=v(ck_n) cross=1 td=$&tnc
  let tb0 = tnc - 0.75*tper
  meas tran tb1 when v(ck_p)=v(ck_n) cross=1 td=$&tb0
  meas tran tb2 when v(ck_p)=v(ck_n) cross=2 td=$&tb0
  let tb = tb1
  if tb2 < tnc
    let tb = tb2
  end
  let mg = min(mg, min(ta - tnc, tnc - tb))
  let k = k + 1
end
let seln_lag_ps = lg*1e12
print seln_lag_ps
let sel_open_ps = so*1e12
let sel_close_ps = sc*1e12
let sel_margin_ps = mg*1e12
let pd_open_ps = po*1e12
let pd_close_ps = pc*1e12
print sel_open_ps sel_close_ps sel_margin_ps pd_open_ps pd_close_ps
* division: fb periods between the first two divout rises after start
meas tran td1 when v(divout)=$&vh rise=1 td=$&tst
meas tran td2 when v(divout)=$&vh rise=2 td=$&tst
let div_ratio = (td2 - td1)/tper
print div_ratio
let tw0 = tst + ndiv*tper - tq
let tw1 = tst + 3*ndiv*tper - tq
meas tran iavg avg i(Vdd) from=$&tw0 to=$&tw1
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
