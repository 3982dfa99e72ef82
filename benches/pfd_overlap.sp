pfd_overlap: t_ov at zero error, corrections at +-20 and +-100 ps, pd_wide at +-30 and +-100 ps, reset recovery, loop_en low, standby
* benches/pfd_bench.py adds the corner header (.param vdd) and the pfd netlist with its kit cells, runs it and checks
* pd_wide (0 at +-30 ps, 1 at +-100 ps). One PFD for each phase error (ring late
* is positive: fb_p rises err after ref_p), each with its own ideal ring-level sources (block interfaces, ring levels:
* low 0.4 V, high 1.7 V, 100 ps 10-90 %): ref at 100 MHz, fb at 800 MHz, pd_en from 312 ps before the compared
* fb_p edge to 900 ps after it (CMOS). Figures from the second comparison (reference edge at 15 ns); pd_wide is read at
* 20 ns, refclk's falling edge. Instance 0 has its own supply for the PFD's current.
* Instances l200, l150, l100 (error 0) open pd_en only 200, 150, 100 ps before the compared edges: the flops' reset
* recovery (LR-8). rec_*_ps is the time from rstb's release to the dn flop's clock (fbc); dup/ddn_*_ps how much
* later up and dn rise than in instance 0 (312 ps), corr_*_ps the verdict there (a late clock shows in all three).
* Instance op (loop_en low) reads each flop's output at the operating point (t = 0: all at reset, LR-7 for logic
* nodes) and up, dn, pd_wide over the run; instance sb (en and loop_en low, own supply) the standby current. Both
* take instance 0's sources. Only the vectors that the measures read are saved.
.param vlo=0.4 vhi=1.7 ter=125p tref=10n tfb=1.25n t0=5n
Vdd VDD 0 {vdd}
Vdd0 VDD0 0 {vdd}
Vss VSS 0 0
Ven en VSS {vdd}
* error 0 ps
Vrp_0 rp_0 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_0 rn_0 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_0 fp_0 VSS PULSE({vlo} {vhi} {t0+0p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_0 fn_0 VSS PULSE({vhi} {vlo} {t0+0p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_0 pe_0 VSS PULSE(0 {vdd} {t0+0p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_0 rp_0 rn_0 fp_0 fn_0 pe_0 en en up_0 upb_0 dn_0 dnb_0 pw_0 VDD0 VSS pfd
Cl_0a up_0 VSS 5f
Cl_0b upb_0 VSS 5f
Cl_0c dn_0 VSS 5f
Cl_0d dnb_0 VSS 5f
Cl_0e pw_0 VSS 5f
* error 20 ps
Vrp_p20 rp_p20 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_p20 rn_p20 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_p20 fp_p20 VSS PULSE({vlo} {vhi} {t0+20p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_p20 fn_p20 VSS PULSE({vhi} {vlo} {t0+20p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_p20 pe_p20 VSS PULSE(0 {vdd} {t0+20p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_p20 rp_p20 rn_p20 fp_p20 fn_p20 pe_p20 en en up_p20 upb_p20 dn_p20 dnb_p20 pw_p20 VDD VSS pfd
Cl_p20a up_p20 VSS 5f
Cl_p20b upb_p20 VSS 5f
Cl_p20c dn_p20 VSS 5f
Cl_p20d dnb_p20 VSS 5f
Cl_p20e pw_p20 VSS 5f
* error -20 ps
Vrp_m20 rp_m20 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_m20 rn_m20 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_m20 fp_m20 VSS PULSE({vlo} {vhi} {t0+-20p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_m20 fn_m20 VSS PULSE({vhi} {vlo} {t0+-20p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_m20 pe_m20 VSS PULSE(0 {vdd} {t0+-20p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_m20 rp_m20 rn_m20 fp_m20 fn_m20 pe_m20 en en up_m20 upb_m20 dn_m20 dnb_m20 pw_m20 VDD VSS pfd
Cl_m20a up_m20 VSS 5f
Cl_m20b upb_m20 VSS 5f
Cl_m20c dn_m20 VSS 5f
Cl_m20d dnb_m20 VSS 5f
Cl_m20e pw_m20 VSS 5f
* error 100 ps
Vrp_p100 rp_p100 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_p100 rn_p100 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_p100 fp_p100 VSS PULSE({vlo} {vhi} {t0+100p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_p100 fn_p100 VSS PULSE({vhi} {vlo} {t0+100p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_p100 pe_p100 VSS PULSE(0 {vdd} {t0+100p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_p100 rp_p100 rn_p100 fp_p100 fn_p100 pe_p100 en en up_p100 upb_p100 dn_p100 dnb_p100 pw_p100 VDD VSS pfd
Cl_p100a up_p100 VSS 5f
Cl_p100b upb_p100 VSS 5f
Cl_p100c dn_p100 VSS 5f
Cl_p100d dnb_p100 VSS 5f
Cl_p100e pw_p100 VSS 5f
* error -100 ps
Vrp_m100 rp_m100 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_m100 rn_m100 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_m100 fp_m100 VSS PULSE({vlo} {vhi} {t0+-100p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_m100 fn_m100 VSS PULSE({vhi} {vlo} {t0+-100p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_m100 pe_m100 VSS PULSE(0 {vdd} {t0+-100p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_m100 rp_m100 rn_m100 fp_m100 fn_m100 pe_m100 en en up_m100 upb_m100 dn_m100 dnb_m100 pw_m100 VDD VSS pfd
Cl_m100a up_m100 VSS 5f
Cl_m100b upb_m100 VSS 5f
Cl_m100c dn_m100 VSS 5f
Cl_m100d dnb_m100 VSS 5f
Cl_m100e pw_m100 VSS 5f
* error 30 ps
Vrp_p30 rp_p30 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_p30 rn_p30 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_p30 fp_p30 VSS PULSE({vlo} {vhi} {t0+30p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_p30 fn_p30 VSS PULSE({vhi} {vlo} {t0+30p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_p30 pe_p30 VSS PULSE(0 {vdd} {t0+30p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_p30 rp_p30 rn_p30 fp_p30 fn_p30 pe_p30 en en up_p30 upb_p30 dn_p30 dnb_p30 pw_p30 VDD VSS pfd
Cl_p30a up_p30 VSS 5f
Cl_p30b upb_p30 VSS 5f
Cl_p30c dn_p30 VSS 5f
Cl_p30d dnb_p30 VSS 5f
Cl_p30e pw_p30 VSS 5f
* error -30 ps
Vrp_m30 rp_m30 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_m30 rn_m30 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_m30 fp_m30 VSS PULSE({vlo} {vhi} {t0+-30p} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_m30 fn_m30 VSS PULSE({vhi} {vlo} {t0+-30p} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_m30 pe_m30 VSS PULSE(0 {vdd} {t0+-30p+ter/2-312p} 30p 30p {1212p-30p} {tref})
X_m30 rp_m30 rn_m30 fp_m30 fn_m30 pe_m30 en en up_m30 upb_m30 dn_m30 dnb_m30 pw_m30 VDD VSS pfd
Cl_m30a up_m30 VSS 5f
Cl_m30b upb_m30 VSS 5f
Cl_m30c dn_m30 VSS 5f
Cl_m30d dnb_m30 VSS 5f
Cl_m30e pw_m30 VSS 5f
* loop_en low (en high), on instance 0's sources: every flop at its reset state at the operating point (LR-7, logic
* nodes), and up, dn, pd_wide quiet while the loop is open
X_op rp_0 rn_0 fp_0 fn_0 pe_0 VSS en up_op upb_op dn_op dnb_op pw_op VDD VSS pfd
Cl_opa up_op VSS 5f
Cl_opb upb_op VSS 5f
Cl_opc dn_op VSS 5f
Cl_opd dnb_op VSS 5f
Cl_ope pw_op VSS 5f
* standby: en and loop_en low, on instance 0's sources, its own supply
Vdds VDDS 0 {vdd}
X_sb rp_0 rn_0 fp_0 fn_0 pe_0 VSS VSS up_sb upb_sb dn_sb dnb_sb pw_sb VDDS VSS pfd
Cl_sba up_sb VSS 5f
Cl_sbb upb_sb VSS 5f
Cl_sbc dn_sb VSS 5f
Cl_sbd dnb_sb VSS 5f
Cl_sbe pw_sb VSS 5f
* error 0 ps, pd_en (the flops' reset release) only 200 ps before the compared edges: reset recovery (LR-8)
Vrp_l200 rp_l200 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_l200 rn_l200 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_l200 fp_l200 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_l200 fn_l200 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_l200 pe_l200 VSS PULSE(0 {vdd} {t0+ter/2-200p} 30p 30p {1100p-30p} {tref})
X_l200 rp_l200 rn_l200 fp_l200 fn_l200 pe_l200 en en up_l200 upb_l200 dn_l200 dnb_l200 pw_l200 VDD VSS pfd
Cl_l200a up_l200 VSS 5f
Cl_l200b upb_l200 VSS 5f
Cl_l200c dn_l200 VSS 5f
Cl_l200d dnb_l200 VSS 5f
Cl_l200e pw_l200 VSS 5f
* error 0 ps, pd_en (the flops' reset release) only 150 ps before the compared edges: reset recovery (LR-8)
Vrp_l150 rp_l150 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_l150 rn_l150 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_l150 fp_l150 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_l150 fn_l150 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_l150 pe_l150 VSS PULSE(0 {vdd} {t0+ter/2-150p} 30p 30p {1050p-30p} {tref})
X_l150 rp_l150 rn_l150 fp_l150 fn_l150 pe_l150 en en up_l150 upb_l150 dn_l150 dnb_l150 pw_l150 VDD VSS pfd
Cl_l150a up_l150 VSS 5f
Cl_l150b upb_l150 VSS 5f
Cl_l150c dn_l150 VSS 5f
Cl_l150d dnb_l150 VSS 5f
Cl_l150e pw_l150 VSS 5f
* error 0 ps, pd_en (the flops' reset release) only 100 ps before the compared edges: reset recovery (LR-8)
Vrp_l100 rp_l100 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tref/2-ter} {tref})
Vrn_l100 rn_l100 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tref/2-ter} {tref})
Vfp_l100 fp_l100 VSS PULSE({vlo} {vhi} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vfn_l100 fn_l100 VSS PULSE({vhi} {vlo} {t0} {ter} {ter} {tfb/2-ter} {tfb})
Vpe_l100 pe_l100 VSS PULSE(0 {vdd} {t0+ter/2-100p} 30p 30p {1000p-30p} {tref})
X_l100 rp_l100 rn_l100 fp_l100 fn_l100 pe_l100 en en up_l100 upb_l100 dn_l100 dnb_l100 pw_l100 VDD VSS pfd
Cl_l100a up_l100 VSS 5f
Cl_l100b upb_l100 VSS 5f
Cl_l100c dn_l100 VSS 5f
Cl_l100d dnb_l100 VSS 5f
Cl_l100e pw_l100 VSS 5f
.option num_threads=1 method=trap
.save i(Vdd0) i(Vdds) v(dn_0) v(dn_l100) v(dn_l150) v(dn_l200) v(dn_m100) v(dn_m20) v(dn_m30) v(dn_op)
+ v(dn_p100) v(dn_p20) v(dn_p30) v(pw_m100) v(pw_m30) v(pw_op) v(pw_p100) v(pw_p30)
+ v(up_0) v(up_l100) v(up_l150) v(up_l200) v(up_m100) v(up_m20) v(up_m30) v(up_op)
+ v(up_p100) v(up_p20) v(up_p30) v(upb_0) v(x_0.fbc) v(x_0.rstb) v(x_l100.fbc) v(x_l100.rstb) v(x_l150.fbc)
+ v(x_l150.rstb) v(x_l200.fbc) v(x_l200.rstb) v(x_op.dnq) v(x_op.os) v(x_op.rpd) v(x_op.rpu) v(x_op.rqd)
+ v(x_op.rqu) v(x_op.upq)
.tran 2p 21n 0 10p
.meas tran ru_0 when v(up_0)='vdd/2' rise=2
.meas tran fu_0 when v(up_0)='vdd/2' fall=2
.meas tran rd_0 when v(dn_0)='vdd/2' rise=2
.meas tran fd_0 when v(dn_0)='vdd/2' fall=2
.meas tran ru_p20 when v(up_p20)='vdd/2' rise=2
.meas tran fu_p20 when v(up_p20)='vdd/2' fall=2
.meas tran rd_p20 when v(dn_p20)='vdd/2' rise=2
.meas tran fd_p20 when v(dn_p20)='vdd/2' fall=2
.meas tran ru_m20 when v(up_m20)='vdd/2' rise=2
.meas tran fu_m20 when v(up_m20)='vdd/2' fall=2
.meas tran rd_m20 when v(dn_m20)='vdd/2' rise=2
.meas tran fd_m20 when v(dn_m20)='vdd/2' fall=2
.meas tran ru_p100 when v(up_p100)='vdd/2' rise=2
.meas tran fu_p100 when v(up_p100)='vdd/2' fall=2
.meas tran rd_p100 when v(dn_p100)='vdd/2' rise=2
.meas tran fd_p100 when v(dn_p100)='vdd/2' fall=2
.meas tran ru_m100 when v(up_m100)='vdd/2' rise=2
.meas tran fu_m100 when v(up_m100)='vdd/2' fall=2
.meas tran rd_m100 when v(dn_m100)='vdd/2' rise=2
.meas tran fd_m100 when v(dn_m100)='vdd/2' fall=2
.meas tran ru_p30 when v(up_p30)='vdd/2' rise=2
.meas tran fu_p30 when v(up_p30)='vdd/2' fall=2
.meas tran rd_p30 when v(dn_p30)='vdd/2' rise=2
.meas tran fd_p30 when v(dn_p30)='vdd/2' fall=2
.meas tran ru_m30 when v(up_m30)='vdd/2' rise=2
.meas tran fu_m30 when v(up_m30)='vdd/2' fall=2
.meas tran rd_m30 when v(dn_m30)='vdd/2' rise=2
.meas tran fd_m30 when v(dn_m30)='vdd/2' fall=2
.meas tran t_ov_ns param='1e9 * (min(fu_0, fd_0) - max(ru_0, rd_0))'
.meas tran corr_0_ps param='1e12 * ((fu_0 - ru_0) - (fd_0 - rd_0))'
.meas tran corr_p20_ps param='1e12 * ((fu_p20 - ru_p20) - (fd_p20 - rd_p20))'
.meas tran corr_m20_ps param='1e12 * ((fu_m20 - ru_m20) - (fd_m20 - rd_m20))'
.meas tran corr_p100_ps param='1e12 * ((fu_p100 - ru_p100) - (fd_p100 - rd_p100))'
.meas tran corr_m100_ps param='1e12 * ((fu_m100 - ru_m100) - (fd_m100 - rd_m100))'
.meas tran upb_f when v(upb_0)='vdd/2' fall=2
.meas tran up_upb_skew_ps param='1e12 * (upb_f - ru_0)'
.meas tran pd_wide_p100 find v(pw_p100) at=20n
.meas tran pd_wide_m100 find v(pw_m100) at=20n
.meas tran pd_wide_p30 find v(pw_p30) at=20n
.meas tran pd_wide_m30 find v(pw_m30) at=20n
* loop_en low: each flop's output at the operating point (t = 0), and the outputs' highest level over the run (a
* max measure prints its time on the same line, so a param repeats it as a plain figure)
.meas tran op_upq find v(x_op.upq) at=0
.meas tran op_dnq find v(x_op.dnq) at=0
.meas tran op_rqu find v(x_op.rqu) at=0
.meas tran op_rqd find v(x_op.rqd) at=0
.meas tran op_rpu find v(x_op.rpu) at=0
.meas tran op_rpd find v(x_op.rpd) at=0
.meas tran op_os find v(x_op.os) at=0
.meas tran op_pd_wide find v(pw_op) at=0
.meas tran op_up_top max v(up_op) from=0 to=21n
.meas tran op_up_max param='op_up_top'
.meas tran op_dn_top max v(dn_op) from=0 to=21n
.meas tran op_dn_max param='op_dn_top'
.meas tran op_pw_top max v(pw_op) from=0 to=21n
.meas tran op_pw_max param='op_pw_top'
* standby current (en low), nA, averaged over one reference period
.meas tran isb avg i(Vdds) from=10n to=20n
.meas tran idd_stby_na param='-1e9 * isb'
.meas tran iavg avg i(Vdd0) from=10n to=20n
.meas tran idd_ua param='-1e6 * iavg'
* reset recovery: the flops' rise against instance 0's (pd_en 312 ps ahead), rstb's release before the clock
.meas tran rb_0 when v(x_0.rstb)='vdd/2' rise=1 td=14n
.meas tran ck_0 when v(x_0.fbc)='vdd/2' rise=1 td=14n
.meas tran rec_0_ps param='1e12 * (ck_0 - rb_0)'
.meas tran ru_l200 when v(up_l200)='vdd/2' rise=2
.meas tran rd_l200 when v(dn_l200)='vdd/2' rise=2
.meas tran fu_l200 when v(up_l200)='vdd/2' fall=2
.meas tran fd_l200 when v(dn_l200)='vdd/2' fall=2
.meas tran rb_l200 when v(x_l200.rstb)='vdd/2' rise=1 td=14n
.meas tran ck_l200 when v(x_l200.fbc)='vdd/2' rise=1 td=14n
.meas tran rec_l200_ps param='1e12 * (ck_l200 - rb_l200)'
.meas tran dup_l200_ps param='1e12 * (ru_l200 - ru_0)'
.meas tran ddn_l200_ps param='1e12 * (rd_l200 - rd_0)'
.meas tran corr_l200_ps param='1e12 * ((fu_l200 - ru_l200) - (fd_l200 - rd_l200))'
.meas tran ru_l150 when v(up_l150)='vdd/2' rise=2
.meas tran rd_l150 when v(dn_l150)='vdd/2' rise=2
.meas tran fu_l150 when v(up_l150)='vdd/2' fall=2
.meas tran fd_l150 when v(dn_l150)='vdd/2' fall=2
.meas tran rb_l150 when v(x_l150.rstb)='vdd/2' rise=1 td=14n
.meas tran ck_l150 when v(x_l150.fbc)='vdd/2' rise=1 td=14n
.meas tran rec_l150_ps param='1e12 * (ck_l150 - rb_l150)'
.meas tran dup_l150_ps param='1e12 * (ru_l150 - ru_0)'
.meas tran ddn_l150_ps param='1e12 * (rd_l150 - rd_0)'
.meas tran corr_l150_ps param='1e12 * ((fu_l150 - ru_l150) - (fd_l150 - rd_l150))'
.meas tran ru_l100 when v(up_l100)='vdd/2' rise=2
.meas tran rd_l100 when v(dn_l100)='vdd/2' rise=2
.meas tran fu_l100 when v(up_l100)='vdd/2' fall=2
.meas tran fd_l100 when v(dn_l100)='vdd/2' fall=2
.meas tran rb_l100 when v(x_l100.rstb)='vdd/2' rise=1 td=14n
.meas tran ck_l100 when v(x_l100.fbc)='vdd/2' rise=1 td=14n
.meas tran rec_l100_ps param='1e12 * (ck_l100 - rb_l100)'
.meas tran dup_l100_ps param='1e12 * (ru_l100 - ru_0)'
.meas tran ddn_l100_ps param='1e12 * (rd_l100 - rd_0)'
.meas tran corr_l100_ps param='1e12 * ((fu_l100 - ru_l100) - (fd_l100 - rd_l100))'
.end
