Nildar reverse
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../build/netlist/nildar_rdiode.spice
.param itlp=1.33
* the line is charged to 50 ohm x itlp + 1.5 V, so itlp is reached only while the reversed rail stays at or below 1.5 V
.param vtlp={50*itlp+1.5}
.include fixture.spice

* macro, as leaves, each VDD port behind its own sense source
* straps at code 4 as wires
Vdet vdd_mac vdd_det 0
Xdet vdd_det vss_die trig vdd_mac vss_die vss_die nildar_rc_detector
Vdrv vdd_mac vdd_drv 0
Xdrv vdd_drv vss_die trig gate nildar_driver
Vcl vdd_mac vdd_cl 0
Xcl vdd_cl vss_die gate nildar_clamp
Vrd vdd_mac vdd_rd 0
Xrd vdd_rd vss_die nildar_rdiode
Vgnd vss_pin 0 0

* stimulus
* the pulse is negative at vdd_pin against the bench ground vss_pin, so VSS stands above VDD
Vtlp tlp_src 0 pwl(0 0 1n 0 13.5n {-vtlp} 101n {-vtlp} 113.5n 0)
Rtlp tlp_src vdd_pin 50
* every device current is saved for nildar.reverse: in a transient the kit's BSIM4 serves only [id], its channel current
.options savecurrents
* the run ends after the pulse's fall: the kit's diode sidewall (php 0.2 V) stops ngspice where the reverse diode passes 0.1 V on its way off
.tran 0.1n 115n

* measures
.meas tran reverse_rail_peak_v max par('v(vss_die)-v(vdd_die)') from=0 to=115n
.meas tran reverse_rail_90ns_v find par('v(vss_die)-v(vdd_die)') at=90n
.meas tran i_plateau_a avg par('-i(vgnd)') from=77n to=97n
.meas tran vgate_90ns_v find par('v(gate)-v(vdd_die)') at=90n
.meas tran vtrig_90ns_v find par('v(trig)-v(vdd_die)') at=90n
.control
set num_threads=1
run
* the plateau's rows go to nildar.reverse, which sums the clamp's fingers by name
let cut-tstart = 77n
let cut-tstop = 97n
cutout
set filetype=binary
write reverse_plateau.raw
quit
.endc
.end
