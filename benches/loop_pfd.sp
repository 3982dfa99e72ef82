loop_pfd: the PFD's reset overlap t_ov and its own offset at zero error, for the loop bench (DR-8)
* One PFD of benches/pfd_overlap.sp's zero-error case, alone, so that the loop bench measures the loop's inputs in
* seconds rather than minutes (pfd_overlap.sp, with seven PFDs, stays the block's full bench). Ideal ring-level
* sources (interfaces.md: low 0.4 V, high 1.7 V): ref at 100 MHz, fb at 800 MHz in phase with it, pd_en from 312 ps
* before the compared fb_p edge to 900 ps after it. Figures from the second comparison (reference edge at 15 ns).
.param vlo=0.4 vhi=1.7 ter=125p tref=10n tfb=1.25n t0=5n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en VSS {vdd}
Vrp rp VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn rn VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp fp VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vfn fn VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vpe pe VSS PULSE(0 {vdd} {t0+ter/2-312p} 30p 30p {1212p-30p} {tref})
X0 rp rn fp fn pe en en up upb dn dnb pw VDD VSS pfd
Clup up VSS 5f
Clupb upb VSS 5f
Cldn dn VSS 5f
Cldnb dnb VSS 5f
Clpw pw VSS 5f
.option num_threads=1 method=trap
.tran 2p 16.6n 0 10p
.meas tran ru when v(up)='vdd/2' rise=2
.meas tran fu when v(up)='vdd/2' fall=2
.meas tran rd when v(dn)='vdd/2' rise=2
.meas tran fd when v(dn)='vdd/2' fall=2
.meas tran t_ov_ns param='1e9 * (min(fu, fd) - max(ru, rd))'
.meas tran pfd_offset_ps param='1e12 * ((fu - ru) - (fd - rd))'
.end
