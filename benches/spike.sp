* Nildar bench spike: powered at {vdd}, fired by {vspk} V (130 V) behind 50 ohm for 5 ns, the clamp must let go within 3 us
* Rows: spike_recovery, spike_recovery_decoupling, spike_recovery_10nf (recovery_us by nildar.measure); worse of the picked code and code 4.
* Leaves out: the supply's own impedance beyond 1 ohm and the bonds; the generator idles at {vdd} so it draws nothing.
* Hazard: a 1 uA band on a 1 A event needs reltol 1e-6 (notes/spike-reltol-tail.md) and Gear (trapezoidal rings: notes/spike-level.md); no figure unless it passed 0.5 A.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 vspk=130
.option reltol=1e-6 method=gear
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vsup sup 0 {vdd}
Rsup sup vdd_pin 1
Vspk spk_src 0 pwl(0 {vdd} 2u {vdd} 2.001u {vspk} 2.005u {vspk} 2.006u {vdd})
Rspk spk_src vdd_pin 50
.control
set num_threads=1
tran 1n 9u
meas tran ipk max i(vmacro) from=2u to=2.1u
let ipeak_a = ipk
print ipeak_a
wrdata spike_trace.txt i(vmacro)
.endc
.end
