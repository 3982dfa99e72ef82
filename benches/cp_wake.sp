cp_wake: the pump's current from standby (its own reference's start-up), up held on into vctrl at vmid
* The driver adds the corner header (.param vdd) and the cells (as for cp_mismatch.sp: corebench.Bench.block_deck). en and
* bias's 10 uA at ibias (an ideal sink, as bias gives it about 20 ns after en: bias_start) rise at 20 ns from
* standby; up is held on and vctrl forced to vmid, so i(Vc) is the up current. Figures: the settled current at 1 us,
* the time from en until it stays within 5 % and 1 % of it, its peak, and the supply current in standby before en.
* Gear integration: with trap, i(Vc) alternated by 1 % from point to point at ff (a voltage source on the
* capacitive vctrl node), which the settling measure read as unsettled (design run build/run/hB/wake1_ff).
.param vmid={vdd/2}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ien ibias VSS PWL(0 0 20n 0 21n 10u)
Ven en VSS PWL(0 0 20n 0 20.1n {vdd})
Vhm hold_mid VSS 0
Vvm vmid VSS {vmid}
Vup up VSS {vdd}
Vupb upb VSS 0
Vdn dn VSS 0
Vdnb dnb VSS {vdd}
Vc vctrl VSS {vmid}
Xcp up upb dn dnb vctrl ibias en hold_mid vmid VDD VSS cp
.option num_threads=1 method=gear
.control
set num_threads=1
tran 0.5n 1000n
let iup = i(Vc)
meas tran ifin find iup at=1000n
meas tran ipk max iup from=20n to=1000n
meas tran idd0 find i(Vdd) at=10n
let rel = abs(iup / ifin - 1)
meas tran t5 when rel=0.05 fall=last
meas tran t1 when rel=0.01 fall=last
let icp_end_ua = ifin * 1e6
let icp_peak_ua = ipk * 1e6
let settle5_ns = t5 * 1e9 - 20
let settle1_ns = t1 * 1e9 - 20
let idd_standby_na = -idd0 * 1e9
print icp_end_ua icp_peak_ua settle5_ns settle1_ns idd_standby_na
wrdata cp_wake.txt iup v(xcp.gn1) v(xcp.ipg)
.endc
.end
