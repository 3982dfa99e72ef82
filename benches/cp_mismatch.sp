cp_mismatch: up and down current of the pump against vctrl (0.5 to 1.3 V), mismatch over vmid +-0.1 V and 0.5-1.3 V, Icp at the ends
* The driver adds the corner header (.param vdd) and the cp netlist. vctrl is forced; the bias block is an ideal
* 10 uA sink at ibias; vmid = vdd/2. Run 1 holds up on, run 2 dn on (static levels, as the PFD drives them), run 3 both off
* (leakage into vctrl and idle supply current), run 4 en low (standby current).
.param vmid={vdd/2}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ien ibias VSS 10u
Ven en VSS {vdd}
Vhm hold_mid VSS 0
Vvm vmid VSS {vmid}
Vup up VSS {vdd}
Vupb upb VSS 0
Vdn dn VSS 0
Vdnb dnb VSS {vdd}
Vc vctrl VSS {vmid}
Xcp up upb dn dnb vctrl ibias en hold_mid vmid VDD VSS cp
.option num_threads=1
.control
set num_threads=1
dc Vc 0.5 1.3 0.01
let iup = i(Vc)
alter Vup dc=0
alter Vupb dc=$&vdd
alter Vdn dc=$&vdd
alter Vdnb dc=0
dc Vc 0.5 1.3 0.01
let idn = -i(Vc)
let vc = v(vctrl)
let icp = (dc1.iup + idn) / 2
let mm = 100 * abs(dc1.iup - idn) / icp
let vm = $&vmid
let mid = (vc ge (vm - 0.1)) * (vc le (vm + 0.1))
let mismatch_mid_pct = vecmax(mm * mid)
let mismatch_wide_pct = vecmax(mm)
let icp_ua = 1e6 * vecmax(icp * (abs(vc - vm) lt 0.005))
let iup_min_ua = 1e6 * vecmin(dc1.iup)
let idn_min_ua = 1e6 * vecmin(idn)
print mismatch_mid_pct mismatch_wide_pct icp_ua iup_min_ua idn_min_ua
* the current at the compliance ends (0.5 and 1.3 V), and against icp_ua in percent (LR-8: the source's headroom)
let lo = abs(vc - 0.5) lt 0.005
let hi = abs(vc - 1.3) lt 0.005
let iup_lo_ua = 1e6 * vecmax(dc1.iup * lo)
let idn_lo_ua = 1e6 * vecmax(idn * lo)
let iup_hi_ua = 1e6 * vecmax(dc1.iup * hi)
let idn_hi_ua = 1e6 * vecmax(idn * hi)
let icp_lo_ua = (iup_lo_ua + idn_lo_ua) / 2
let icp_hi_ua = (iup_hi_ua + idn_hi_ua) / 2
let icp_lo_pct = 100 * (icp_lo_ua / icp_ua - 1)
let icp_hi_pct = 100 * (icp_hi_ua / icp_ua - 1)
print iup_lo_ua idn_lo_ua iup_hi_ua idn_hi_ua icp_lo_ua icp_hi_ua icp_lo_pct icp_hi_pct
wrdata cp_mismatch.txt dc1.iup idn mm
* run 3: up and dn off: leakage into vctrl (off switches, hold gate to vmid); supply current while idle
alter Vdn dc=0
alter Vdnb dc=$&vdd
dc Vc 0.5 1.3 0.01
let leak_na = 1e9 * vecmax(abs(i(Vc)))
print leak_na
op
let idd_ua = -1e6 * i(Vdd)
print idd_ua
* run 4: en low: standby current of the pump (ibias source off as the bias block is)
alter Ven dc=0
alter Ien dc=0
op
let idd_off_na = -1e9 * i(Vdd)
print idd_off_na
.endc
.end
