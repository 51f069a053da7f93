* Nildar bench rc_tau: the detector's time constant, measured directly on rc_detector alone
* Row: rc_tau_code4 (printed, gates nothing). It is the direct figure that the tester's fitted tau is to
* be held against (F2), and the tau used in the clamp's sizing (notes/clamp-sizing.md).
* Stimulus: an ideal supply at 1.62 V steps by +0.3 V at 1 us with a 1 ns edge (the production step's
* levels, without the fixture, the follower or the clamp). Straps at the as-drawn code 4.
* Prints: vpk_v (V, TRIG's peak just after the edge) and tau_ns (ns, from the edge's middle until TRIG
* has fallen to 1/e of that peak).
* Not covered here: the other codes, the fixture and the tester's edge (the tester bench has those).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
Vdd vdd 0 pwl(0 1.62 1u 1.62 1.001u 1.92)
Xdet vdd 0 trig vdd 0 0 rc_detector
.control
set num_threads=1
tran 0.5n 3u
meas tran vpk max v(trig) from=1u to=1.1u
let vend = vpk*0.367879
meas tran te when v(trig)=vend fall=1 from=1.001u
let vpk_v = vpk
let tau_ns = (te - 1.0005u)*1e9
print vpk_v tau_ns
.endc
.end
