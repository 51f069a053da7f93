* Nildar bench standby: supply current of the powered, idle macro
* Rows: standby (idd_ua at tt, 27 C, 1.8 V) and leak_hot (stretch, ff, 105 C). The supply {vdd} feeds
* the pin through 1 ohm; the operating point is followed by a 20 us transient so that the figure comes
* from a settled transient, not from an operating point alone.
* Prints idd_ua (uA): the macro current averaged over 10-20 us (clamp, follower, detector and strap
* switch leakage; the decoupling is outside the sense).
* Not covered here: the integrating design's strap links (a direct tie has no current of its own).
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
