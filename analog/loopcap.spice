* loopcap: loop capacitor C = 2 pF from vctrl to VSS; with Icp = 160 uA it sets g = 0.24 (architecture: loop equations)
* cap_mim_m3_1: 2 fF/um2 on (w + 0.15 um)(l + 0.15 um) in the kit model; two plates of 22.2 um x 22.2 um
* = 2 x 0.999 pF, 986 um2 drawn (plan: about 1000 um2). Bottom plate (c0, metal 3) on vctrl, top plate on VSS: the
* top plate's smaller parasitic lands on the quiet ground.
.subckt loopcap vctrl VSS
XC1 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2               $ 0.999 pF, half of C (m = 1 of 2)
XC2 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2               $ 0.999 pF, second half (m = 2 of 2)
.ends loopcap
