* Nildar test deck: leaves instantiated one by one, as the loop bench does (not a bench)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.param vdd=1.8 vhold=4.0
.param vfeed={50*1.33+vhold}
.include fixture.spice
Xdet vdd_mac vss_die trig vdd_mac vss_die vss_die nildar_rc_detector
Xdrv vdd_mac vss_die trig gate nildar_driver
Xcl vdd_mac vss_die gate nildar_clamp
Xrd vdd_mac vss_die nildar_rdiode
Xother a b c clamp_spare
.tran 1n 10n
.end
