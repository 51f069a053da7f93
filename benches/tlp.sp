* Nildar bench tlp: 100 ns transmission-line pulse into the unpowered rail
* Rows: function_tt and tlp_peak (rail_peak_v at itlp = 1.33 A), tlp_2a (stretch, itlp = 2.0 A).
* Stimulus: a 50 ohm line charged to 50 ohm x itlp + 4.0 V, 10 ns edges (10-90 % as a linear ramp of 10 ns),
* 100 ns between the 50 % points, into vdd_pin; vss_pin is ground. While the rail stays at or below 4.0 V
* the plateau current is at least itlp. The rail is unpowered before the pulse, so {vdd} does not enter.
* Prints: rail_peak_v (V, the die rail's maximum over the pulse and its fall), i_plateau_a (A, the
* pin current averaged over 70-90 % of the pulse, as a TLP tester averages), i_macro_a (A, the macro's
* share at the same window: the rest charges the decoupling), vgate_100ns_v and vtrig_100ns_v (V, the
* clamp gate and the detector's TRIG at the pulse's end: the sizing note reads them).
* Not covered here: the trimmed code (the straps are at the as-drawn code 4), self-heating and the
* resistance of metal that is not drawn yet.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 itlp=1.33
.param vtlp={50*itlp+4.0}
.include fixture.spice
* straps at code 4: TRIM2 to the rail, TRIM1 and TRIM0 to VSS (wires, never sources)
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vtlp tlp_src 0 pwl(0 0 1n 0 11n {vtlp} 101n {vtlp} 111n 0)
Rtlp tlp_src vdd_pin 50
.tran 0.1n 250n
.meas tran rail_peak_v max par('v(vdd_die)-v(vss_die)') from=0 to=250n
.meas tran i_plateau_a avg i(vgnd) from=71n to=91n
.meas tran i_macro_a avg i(vmacro) from=71n to=91n
.meas tran vgate_100ns_v find v(xdut.gate) at=100n
.meas tran vtrig_100ns_v find v(xdut.trig) at=100n
.end
