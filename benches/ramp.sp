* Nildar bench ramp: a legal fast power-up must not fire the clamp
* Row: ramp_false_trigger (iclamp_peak_ma, at vdd = 1.98 V). The supply ramps 0 to {vdd} in 2 us,
* linearly, through 1 ohm and the fixture's bonds, then holds. Prints iclamp_peak_ma (mA): the peak of
* the macro current over the ramp and 1 us after it; it holds the clamp's current plus the detector's
* displacement current (C_rc x dV/dt, about 4 uA), so it bounds the clamp's current from above.
* Not covered here: the trimmed code (straps at code 4), slower ramps (which lift TRIG less).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vsup sup 0 pwl(0 0 1u 0 3u {vdd})
Rsup sup vdd_pin 1
.tran 2n 4u
.meas tran imax max i(vmacro) from=1u to=4u
.meas tran iclamp_peak_ma param='imax*1000'
.end
