* Nildar bench spike: fired on a powered rail, the clamp must let go
* Row: spike_recovery (recovery_us, at vdd = 1.98 V). The supply {vdd} feeds vdd_pin through 1 ohm and
* the fixture. After 2 us of settling, a spike of 130 V open circuit behind 50 ohm (2.6 A into a short),
* 1 ns edges, 5 ns long (4 ns flat), is applied at the pin from 2.000 us. The spike generator idles at
* {vdd}, so that its 50 ohm draws nothing from the supply before and after the spike.
* Prints: ipeak_a (A, the macro current's peak during the spike). It writes spike_trace.txt (time,
* macro current), from which `python3 -m nildar.measure recovery` (the bench's post step) prints
* recovery_us (us, from the spike's start until the macro current is back within 1 uA of its pre-spike
* value for good, held for at least 1 us before the run ends) and ipre_ua (uA, the pre-spike current,
* averaged over 1.5-1.95 us). It prints no recovery, and fails, if the macro current never passed
* 0.5 A (the clamp never fired) or is not back by the end of the run.
* Not covered here: the trimmed code (straps at code 4).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
* The figure is a 1 uA band on a current that peaked near 1 A: at the default reltol (1e-3) the rail's
* integration error shows as microamperes of displacement current in the macro's own capacitance
* (seen here: a false 10-20 uA tail at ss, -40 C). reltol = 1e-6 moves the figure by under 0.03 us
* against 1e-5.
.option reltol=1e-6
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vsup sup 0 {vdd}
Rsup sup vdd_pin 1
Vspk spk_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 130 2.005u 130 2.006u {vdd})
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
