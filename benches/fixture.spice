* Nildar bench fixture: package, pad metal and the domain's decoupling around the macro.
* Included by every bench. The stimulus drives vdd_pin against vss_pin (vss_pin is the bench
* ground); the figures read the die: rail = v(vdd_die) - v(vss_die). The macro current is the
* current of Vmacro, a 0 V source between the die rail and the macro's VDD port: it carries the
* clamp, detector and driver currents, never the decoupling's.
* Bond wires: 2 nH + 50 mohm on each of VDD and VSS (bench elements: the kit has no inductor).
Lbond_vdd vdd_pin vdd_bw 2n
Rbond_vdd vdd_bw vdd_pad 0.05
Lbond_vss vss_pin vss_bw 2n
Rbond_vss vss_bw vss_pad 0.05
* Pad metal: one 50 x 50 um square of met5 on each pad (kit resistor, about 28 mohm).
Rpad_vdd vdd_pad vdd_die sky130_fd_pr__res_generic_m5 W=50 L=50
Rpad_vss vss_pad vss_die sky130_fd_pr__res_generic_m5 W=50 L=50
* Domain decoupling: kit MIM on the die rail, cdec_pf/1.8 plates of 30 x 30 um (1.8 pF each at typical:
* the kit's model is an area term, 2 fF/um2, with no perimeter term); the count is a fraction where
* cdec_pf is not a multiple of 1.8, a sum of plates rather than a drawn array. The fixture's default
* is 100 pF; rows of the project's own run it at the datasheet's minimum and maximum (the integrating
* domain's decoupling is not the macro's to choose).
.param cdec_pf=100
XCdec vdd_die vss_die sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult={cdec_pf/1.8} m={cdec_pf/1.8}
* Macro current sense.
Vmacro vdd_die vdd_mac 0
