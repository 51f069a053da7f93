* Nildar test deck: the shape of a bench for nildar.trimrun (not a bench)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../netlist/nildar.spice
.param vdd=1.8 itlp=1.33
.param vtlp={50*itlp+4.0}
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Xdut2 vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vtlp vdd_pin 0 {vtlp}
.tran 1n 10n
.end
