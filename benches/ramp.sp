Nildar ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0

* stimulus
Vsup sup 0 pwl(0 0 1u 0 3u {vdd})
Rsup sup vdd_pin 1
.tran 2n 4u

* measures
* the macro current includes the detector's C dV/dt (about 4 uA, 12 uA in nildar_3v3), so it bounds the clamp's from above
.meas tran imax max i(vmacro) from=1u to=4u
.meas tran iclamp_peak_ma param='imax*1000'
.control
set num_threads=1
run
wrdata ramp_trace.txt v(vdd_die)-v(vss_die) i(vmacro)
quit
.endc
.end
