ring bench: mdll_core with injection off and the loop open; 8 bands at codes 8 and 119, at mid-supply and the pump's ends
* Rows range_low (band 0 code 8), range_high (band 7 code 119), band_overlap (least of f(k, 119) - f(k+1, 8)), all
* with vctrl at vmid, and loop_range: the least change from vmid to either compliance end of the pump (0.5 and
* 1.3 V), at codes 8 and 119 of every band (LR-2), signed (the wrong way reads negative).
* Three transients a band and code, each from its own operating point: A, hold_mid high (vctrl at vmid through the
* pump's hold switch); B and C, hold_mid low and vctrl forced to 0.5 V and 1.3 V through Rforce. In each the ring
* starts on one reference edge (start_n released by the flop on ref) and runs free as in calibration (inj_en and
* loop_en low); the frequency is 3 periods of fb, from its 2nd to its 5th rising crossing. Each run steps at 1/50 of
* a period of a frequency above the one expected (fUB), so every run has at least 50 steps a cycle, and ends at fb's
* 5th rising crossing (it pauses every quarter period of fUB to count them), or at the latest after 24 periods of a
* frequency below the one expected (fLB): A at code 8 of band k from A at code 8 of band k-1 (band 0: 200 to 500
* MHz), A at code 119 from A at code 119 of band k-1 (band 0: 1.2 to 2.2 times its code 8), B from 0.6 to 1 times
* A, C from 1 to 1.3 times A. A ring with no 5th crossing by then (4 times slower than fLB) reads 0 MHz (stopped),
* and the rows that rest on it are not printed: they fail, never pass.
* Operating point (LR-7): no .nodeset. The first point of every transient is its operating point; the deck prints
* its highest and lowest node voltage over the nodes listed in opnodes (every internal node of bias, vi and dac, the
* core's nets, the ring's tail nodes), vmid and vctrl, and withholds every row figure when a node is outside the
* rails by more than 0.3 V, vmid outside 0.4 to 0.6 VDD, or vctrl outside 0.5 to 1.3 V: the rows then fail.
* A phase's measures may fail (a ring that does not oscillate there): signoff's may_fail lists them, the deck reads
* that phase as 0 MHz and prints no figure that rests on it.
* benches/ring_bench.py reads this deck's circuit (every line before .control) and its opnodes, and makes the same
* runs with the same bounds, pauses and checks over three ngspice instances (`ring`), or only the A runs (`bands`, the
* band-order test): a change to the runs here is made there too.
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap klu
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pwl(0 0 0.8n 0 1.175n {vdd})
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
Vn1 n1 0 {vdd}
Vn0 n0 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vinj inj_en 0 0
Vstart start_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 0.9
Rforce vforce vctrl 1e12
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl vdd 0 mdll_core
Crefclk refclk 0 35f
Cload clkout 0 20f
.control
set num_threads=1
set opnodes = ( xcore.xbias.enb xcore.xbias.n1 xcore.xbias.ng xcore.xbias.ns xcore.xbias.pb xcore.xbias.pt xcore.xbias.t xcore.xbias.tb xcore.xbias.vb xcore.xbias.vt xcore.xbias.x xcore.xvi.enb xcore.xvi.f xcore.xvi.nd xcore.xvi.sa xcore.xvi.sb xcore.xvi.x xcore.xdac.c0b xcore.xdac.c1b xcore.xdac.c2b xcore.xdac.c3b xcore.xdac.c4b xcore.xdac.c5b xcore.xdac.c6b xcore.xdac.d0 xcore.xdac.d1 xcore.xdac.d2 xcore.xdac.d3 xcore.xdac.d4 xcore.xdac.d5 xcore.xdac.d6 xcore.xdac.dk xcore.fb_n xcore.fb_p xcore.ibias_cp xcore.ibias_dac xcore.iref xcore.mx_n xcore.mx_p xcore.ph_n xcore.ph_p xcore.ref_n xcore.ref_p xcore.sel_n xcore.sel_p xcore.vc xcore.vmid vctrl xcore.xring.d2_p xcore.xring.d2_n xcore.xring.xmux.csf xcore.xring.xmux.csr xcore.xring.xmux.ct xcore.xring.xmux.t0 xcore.xring.xmux.t1 xcore.xring.xmux.t2 xcore.xring.xmux.tb xcore.xring.xd1.cs xcore.xring.xd1.t0 xcore.xring.xd1.t1 xcore.xring.xd1.t2 xcore.xring.xd1.tb xcore.xring.xd2.cs xcore.xring.xd2.t0 xcore.xring.xd2.t1 xcore.xring.xd2.t2 xcore.xring.xd2.tb xcore.xring.xd3.cs xcore.xring.xd3.t0 xcore.xring.xd3.t1 xcore.xring.xd3.t2 xcore.xring.xd3.tb xcore.xvi.byp xcore.xvi.bypb xcore.xvi.pg xcore.xvi.pgm xcore.xvi.w xcore.xvi.wb xcore.xring.xmux.grp xcore.xring.xmux.grn )
* (vector(n) holds 0 .. n-1: zeroed so that a point never measured reads 0, and a reach never measured -100)
let fl = 0 * vector(8)
let fh = 0 * vector(8)
let rdn = 0 * vector(16) - 100
let rup = 0 * vector(16) - 100
let vdd_v = @vdd[dc]
let op_vmax_v = -100
let op_vmin_v = 100
let vmid_min_frac = 100
let vmid_max_frac = -100
let vctrl_min_v = 100
let vctrl_max_v = -100
let npt = 0
let f8prev = 0
let f119prev = 0
* code 8 = 0001000, code 119 = 1110111
foreach b 0 1 2 3 4 5 6 7
  foreach k 8 119
    let bb = $b
    let kk = $k
    alter vp2 dc = floor(bb/4)*vdd_v
    alter vp1 dc = (floor(bb/2)-2*floor(bb/4))*vdd_v
    alter vp0 dc = (bb-2*floor(bb/2))*vdd_v
    alter vc6 dc = floor(kk/64)*vdd_v
    alter vc5 dc = (floor(kk/32)-2*floor(kk/64))*vdd_v
    alter vc4 dc = (floor(kk/16)-2*floor(kk/32))*vdd_v
    alter vc3 dc = (floor(kk/8)-2*floor(kk/16))*vdd_v
    alter vc2 dc = (floor(kk/4)-2*floor(kk/8))*vdd_v
    alter vc1 dc = (floor(kk/2)-2*floor(kk/4))*vdd_v
    alter vc0 dc = (kk-2*floor(kk/2))*vdd_v
    let fa = 0
    let f05 = 0
    let f13 = 0
    foreach ph 0 1 2
      let pp = $ph
      * bounds of the expected frequency (MHz)
      if pp = 0
        alter vhold dc = vdd_v
        alter rforce r = 1e12
        if kk < 64
          let flb = 200
          let fub = 500
          if bb > 0
            let flb = f8prev
            let fub = 1.5 * f8prev
          end
        else
          let flb = 1.2 * f8prev
          let fub = 2.2 * f8prev
          if bb > 0
            let flb = f119prev
            let fub = 1.5 * f119prev
          end
        end
      end
      if pp = 1
        alter vhold dc = 0
        alter rforce r = 1
        alter vforce dc = 0.5
        let flb = 0.6 * fa
        let fub = fa
      end
      if pp = 2
        alter vforce dc = 1.3
        let flb = fa
        let fub = 1.3 * fa
      end
      * One transient from the operating point, long enough for a ring 4 times slower than fLB (24 periods of fLB),
      * stepped at 1/50 of a period of fUB. It pauses (stop when) at 1.2 ns + 5 periods of fUB (the earliest that the
      * 5th crossing can come) and every quarter period of fUB after it, and ends as soon as fb has made its 5th
      * rising crossing: the same step limit and breakpoints as a run to the full length. A resumed run's steps
      * differ slightly from an unpaused one's: 0.06 % at most in any of the 48 frequencies at tt, against the
      * step's own 0.12 % between 20 and 10 ps at band 3 code 8 (runs build/run/hR/ring_before_tt, ring_after1_tt,
      * e_base, e_t10). A ring with no 5th crossing by the end reads 0 MHz (stopped).
      let tst = 1.2e-9 + 24 / (flb * 1e6)
      let tmx = 1 / (50 * fub * 1e6)
      let tchk = 1.2e-9 + 5 / (fub * 1e6)
      let dchk = 0.25 / (fub * 1e6)
      stop when time > $&tchk
      tran 10p $&tst 0 $&tmx
      let nrise = 0
      let tend = 0
      while nrise < 5
        * rising crossings of fb so far (vd from at most 0 to above 0, as meas counts them), and the time reached
        let vd = v(xcore.fb_p) - v(xcore.fb_n)
        let sd = vd gt 0
        let np = length(sd)
        let nrise = mean(sd[1,np-1] - sd[0,np-2] gt 0.5) * (np - 1)
        let tend = time[np-1]
        if tend > 0.999999 * tst
          break
        end
        if nrise < 5
          delete all
          let tchk = tchk + dchk
          stop when time > $&tchk
          resume
        end
      end
      delete all
      * operating point: the transient's first point
      let vlo = 100
      let vhi = -100
      foreach nn $opnodes
        let x = v($nn)[0]
        if x > vhi
          let vhi = x
        end
        if x < vlo
          let vlo = x
        end
      end
      let vm0 = v(xcore.vmid)[0]
      let vc0 = v(vctrl)[0]
      let vmf = vm0 / vdd_v
      echo "op band $b code $k run $ph: highest node $&vhi V, lowest $&vlo V, vmid $&vm0 V = $&vmf VDD, vctrl $&vc0 V"
      if vhi > op_vmax_v
        let op_vmax_v = vhi
      end
      if vlo < op_vmin_v
        let op_vmin_v = vlo
      end
      if vmf < vmid_min_frac
        let vmid_min_frac = vmf
      end
      if vmf > vmid_max_frac
        let vmid_max_frac = vmf
      end
      if vc0 < vctrl_min_v
        let vctrl_min_v = vc0
      end
      if vc0 > vctrl_max_v
        let vctrl_max_v = vc0
      end
      let vd = v(xcore.fb_p) - v(xcore.fb_n)
      let ta = 0
      let tz = 0
      let f = 0
      if nrise > 4
        meas tran ta when vd=0 rise=2
        meas tran tz when vd=0 rise=5
        if tz > ta
          let f = 3 / (tz - ta) / 1e6
        end
      end
      if pp = 0
        let fa = f
      end
      if pp = 1
        let f05 = f
      end
      if pp = 2
        let f13 = f
      end
      * a stopped ring ends this band and code: later runs have no bounds
      if f = 0
        break
      end
    end
    echo "band $b code $k: f at vmid $&fa MHz, at 0.5 V $&f05 MHz, at 1.3 V $&f13 MHz"
    if kk < 64
      let fl[bb] = fa
      let f8prev = fa
    else
      let fh[bb] = fa
      let f119prev = fa
    end
    * reach, signed: down at 0.5 V, up at 1.3 V; a stopped ring reads -100 %
    let rdn[npt] = -100
    let rup[npt] = -100
    if fa > 0
      if f05 > 0
        let rdn[npt] = (fa - f05) / fa * 100
      end
      if f13 > 0
        let rup[npt] = (f13 - fa) / fa * 100
      end
    end
    let npt = npt + 1
    * a band whose ring stopped at vmid leaves the next runs without bounds: the deck ends, every row unmeasured
    if fa = 0
      break
    end
  end
  if fa = 0
    break
  end
end
print fl fh rdn rup
print op_vmax_v op_vmin_v vmid_min_frac vmid_max_frac vctrl_min_v vctrl_max_v
* operating point check (LR-7): every row figure rests on the operating points above
let op_ok = 1
if op_vmax_v > vdd_v + 0.3
  let op_ok = 0
end
if op_vmin_v < -0.3
  let op_ok = 0
end
if vmid_min_frac < 0.4
  let op_ok = 0
end
if vmid_max_frac > 0.6
  let op_ok = 0
end
* (runs B and C force vctrl onto the ends themselves through 1 ohm: 1 mV of tolerance)
if vctrl_min_v < 0.499
  let op_ok = 0
end
if vctrl_max_v > 1.301
  let op_ok = 0
end
print op_ok
* A point where the ring did not oscillate reads 0 in fl or fh (printed); a figure that rests on such a point is
* not printed, so its row reads "not measured" and fails: a ring that doesn't oscillate meets no row.
if op_ok > 0
  if fl[0] > 0
    let fmin_mhz = fl[0]
    print fmin_mhz
  end
  if fh[7] > 0
    let fmax_mhz = fh[7]
    print fmax_mhz
  end
  if vecmin(fl[1,7]) > 0
    if vecmin(fh[0,6]) > 0
      let ov = fh[0,6] - fl[1,7]
      let overlap_mhz = vecmin(ov)
      print overlap_mhz
    end
  end
  let rmin = vecmin(rdn)
  if vecmin(rup) < rmin
    let rmin = vecmin(rup)
  end
  if rmin > -100
    let loop_range_pct = rmin
    print loop_range_pct
  end
end
.endc
.end
