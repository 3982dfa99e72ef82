match_cp: the pump's up and down currents over vmid +-0.1 V, one mismatch seed (match bench, CR-1)
* Filled in by benches/match_bench.py: the corner's models with the kit's mismatch switched on (MC_MM_SWITCH=1, as
* the kit's tt_mm section) and `.option seed=N` (nominal devices: the switch left at 0), then the pump's netlist.
* As benches/cp_mismatch.sp: vctrl forced, bias's 10 uA an ideal sink at ibias, vmid = vdd/2; run 1 holds up on,
* run 2 dn on (static levels, as the PFD drives them), run 3 both off (leakage out of vctrl at vmid). The driver
* fills the window's ends (vdd/2 -+ 0.1 V), reads the two sweeps from match_cp.txt and computes Icp, the mismatch and its worst point.
@HEADER@
@NETLIST@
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
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vc @VLO@ @VHI@ 0.005
let iup = i(Vc)
alter Vup dc=0
alter Vupb dc=$&vdd
alter Vdn dc=$&vdd
alter Vdnb dc=0
dc Vc @VLO@ @VHI@ 0.005
let idn = -i(Vc)
let vc = v(vctrl)
let iupv = dc1.iup
wrdata match_cp.txt iupv idn
* run 3: up and dn off: leakage out of vctrl at vmid (positive: vctrl falls), the model's leak_a
alter Vdn dc=0
alter Vdnb dc=$&vdd
op
let leak_na = -1e9 * i(Vc)
print leak_na
.endc
.end
