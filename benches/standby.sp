Nildar standby
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0

* supply
Vsup sup 0 {vdd}
Rsup sup vdd_pin 1
.tran 20n 20u

* measures
.meas tran idd avg i(vmacro) from=10u to=20u
.meas tran idd_ua param='idd*1e6'
.end
