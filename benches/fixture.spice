* nildar fixture

* bond wires, 2 nH and 50 mohm on each rail (bench elements, because the kit has no inductor)
Lbond_vdd vdd_pin vdd_bw 2n
Rbond_vdd vdd_bw vdd_pad 0.05
Lbond_vss vss_pin vss_bw 2n
Rbond_vss vss_bw vss_pad 0.05

* pad metal, a 50 x 50 um square of met5 on each pad
Rpad_vdd vdd_pad vdd_die sky130_fd_pr__res_generic_m5 W=50 L=50
Rpad_vss vss_pad vss_die sky130_fd_pr__res_generic_m5 W=50 L=50

* domain decoupling
* cdec_pf/1.8 plates of 30 x 30 um, a fraction where cdec_pf is not a multiple of 1.8: the kit's mim
* model is an area term alone, so this is a sum of plates, not a drawn array
.param cdec_pf=100
XCdec vdd_die vss_die sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult={cdec_pf/1.8} m={cdec_pf/1.8}

* macro current, without the decoupling's
Vmacro vdd_die vdd_mac 0
