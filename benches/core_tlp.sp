* Nildar bench core_tlp: a 100 ns transmission-line pulse (10 ns 10-90 % rise, 50 ohm) into the unpowered rail, drawn core
* Row: core_tlp_peak (itlp 1.33 A) in signoff/nildar_core.toml: driver and clamp extracted, the detector's schematic at code 4.
* Leaves out: the resistance of the drawn metal (the extraction is C only: notes/bus-resistance.md), and self-heating.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.param vdd=1.8 itlp=1.33
* the line is charged to 50 ohm x itlp + 4.0 V, so itlp is reached only while the rail stays at or below 4.0 V
.param vtlp={50*itlp+4.0}
.include fixture.spice
* straps at code 4 as wires: TRIM2 to VDD, TRIM1 and TRIM0 to VSS
Xdet vdd_mac vss_die trig vdd_mac vss_die vss_die rc_detector
Xdrv vdd_mac vss_die trig gate driver
Xcl vdd_mac vss_die gate clamp
Vgnd vss_pin 0 0
* a 12.5 ns linear ramp is a 10 ns 10-90 % rise; 50 % points 100 ns apart
Vtlp tlp_src 0 pwl(0 0 1n 0 13.5n {vtlp} 101n {vtlp} 113.5n 0)
Rtlp tlp_src vdd_pin 50
.save v(vdd_die) v(vss_die) v(gate) v(trig) i(vgnd) i(vmacro)
.tran 0.1n 250n
.meas tran rail_peak_v max par('v(vdd_die)-v(vss_die)') from=0 to=250n
.meas tran i_plateau_a avg i(vgnd) from=77n to=97n
.meas tran vgate_100ns_v find v(gate) at=100n
.meas tran vtrig_100ns_v find v(trig) at=100n
.end
