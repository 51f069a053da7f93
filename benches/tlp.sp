Nildar tlp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 itlp=1.33 vhold=4.0
* the line is charged to 50 ohm x itlp + vhold, so itlp is reached only while the rail holds the limit
.param vtlp={50*itlp+vhold}
.include fixture.spice
* straps at code 4 as wires (nildar.trimrun sets the picked code)
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0

* stimulus
* a 12.5 ns linear ramp is a 10 ns 10-90 % rise, and the 50 % points are 100 ns apart
Vtlp tlp_src 0 pwl(0 0 1n 0 13.5n {vtlp} 101n {vtlp} 113.5n 0)
Rtlp tlp_src vdd_pin 50
.tran 0.1n 250n

* measures
.meas tran rail_peak_v max par('v(vdd_die)-v(vss_die)') from=0 to=250n
.meas tran i_plateau_a avg i(vgnd) from=77n to=97n
.meas tran i_macro_a avg i(vmacro) from=77n to=97n
.meas tran vgate_100ns_v find par('v(xdut.gate)-v(vss_die)') at=100n
.meas tran vtrig_100ns_v find par('v(xdut.trig)-v(vss_die)') at=100n
.end
