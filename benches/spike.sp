Nildar spike
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 vspk=130
* a 1 uA band on a 1 A event needs reltol 1e-6 (notes/spike-reltol-tail.md), and gear because
* trapezoidal steps ring in that band (notes/spike-level.md)
.option reltol=1e-6 method=gear
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
* the die's backside on the grounded paddle: without a capacitance to ground the die's common mode
* floats behind the bond wires at the spike's edge, and with the reverse diode in ngspice lost the step there
Cpaddle vss_die 0 1p

* supply
Vsup sup 0 {vdd}
Rsup sup vdd_pin 1

* stimulus
* the generator idles at vdd, so it draws nothing before the spike
Vspk spk_src 0 pwl(0 {vdd} 2u {vdd} 2.001u {vspk} 2.005u {vspk} 2.006u {vdd})
Rspk spk_src vdd_pin 50
.control
set num_threads=1
tran 1n 9u

* measures
meas tran ipk max i(vmacro) from=2u to=2.1u
let ipeak_a = ipk
print ipeak_a
* nildar.measure gives no recovery time unless the macro current passed the macro's arm (nildar.trimrun: 0.5 A, 0.2 A in nildar_3v3)
wrdata spike_trace.txt i(vmacro)
.endc
.end
