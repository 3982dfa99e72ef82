stage bench: the differential delay of one dcell driven by a dcell and loaded by a dcell
* Row stage_delay (drawn cells' specification): band 7 (p2 p1 p0 = 111) at the tail current of code 119 (1110111)
* with vctrl at vmid, the current coming from the kit-level tuning chain (bias, dac, vi) as in mdll_core. An ideal
* differential square with ring-like levels goes through a shaping dcell (XD0) into the driver (XD1), the cell under
* test (XUT), its load (XL1) and the load's own load (XL2). stage.delay_ps is the mean of XUT's rising and falling
* input-to-output delays at the fourth edge of each kind; the target (1250 ps / 8 less 4 %) is the ring's four stages
* at 800 MHz with the loop's reach to spare.
* Wire loads: 2 fF on each net between two cells stands for about 20 um of met1/met2 between abutting cells of the
* ring (estimate); the wiring inside the cells is in their extracted netlists.
.include $ROOT/analog/bias.spice
.include $ROOT/analog/dac.spice
.include $ROOT/analog/vi.spice
.option method=trap
.param tr=60p per=1.6n lo=0.5
VDD VDD 0 {vdd}
Ven en 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
Xb en icp ib vm ok VDD 0 bias
Xd hi hi hi lo hi hi hi ir en id VDD 0 dac
Xv vm vm ib ir id en vc VDD 0 vi
Vsp sp 0 PULSE({lo} {vdd} 0.3n {tr} {tr} {per/2-tr} {per})
Vsn sn 0 PULSE({vdd} {lo} 0.3n {tr} {tr} {per/2-tr} {per})
XD0 sp sn a_p a_n vc hi hi hi en VDD 0 dcell
XD1 a_p a_n i_p i_n vc hi hi hi en VDD 0 dcell
XUT i_p i_n o_p o_n vc hi hi hi en VDD 0 dcell
XL1 o_p o_n l_p l_n vc hi hi hi en VDD 0 dcell
XL2 l_p l_n m_p m_n vc hi hi hi en VDD 0 dcell
Cwa_p a_p 0 2f
Cwa_n a_n 0 2f
Cwi_p i_p 0 2f
Cwi_n i_n 0 2f
Cwo_p o_p 0 2f
Cwo_n o_n 0 2f
Cwl_p l_p 0 2f
Cwl_n l_n 0 2f
.control
set num_threads=1
tran 0.5p 6.8n
meas tran tir when v(i_p)=v(i_n) rise=4
meas tran tor when v(o_p)=v(o_n) rise=4
meas tran tif when v(i_p)=v(i_n) fall=4
meas tran tof when v(o_p)=v(o_n) fall=4
let rise_ps = (tor-tir)*1e12
let fall_ps = (tof-tif)*1e12
let delay_ps = 0.5*(rise_ps+fall_ps)
print rise_ps fall_ps
print delay_ps
.endc
.end
