* Nildar bench standby: supply current of the powered, idle macro, averaged over 10-20 us of a transient
* Rows: standby, standby_decoupling (idd_ua, tt, 27 C, 1.8 V), leak_hot (stretch, ff_hot); straps at code 4.
* Leaves out: the strap links themselves (a direct tie carries no current).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vsup sup 0 {vdd}
Rsup sup vdd_pin 1
.tran 20n 20u
.meas tran idd avg i(vmacro) from=10u to=20u
.meas tran idd_ua param='idd*1e6'
.end
