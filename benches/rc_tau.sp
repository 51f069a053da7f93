* Nildar bench rc_tau: the detector's time constant at code 4, on rc_detector alone, 0.3 V step with a 1 ns edge
* Rows: rc_tau_code4 (printed); tau_ns from the edge's middle to 1/e of TRIG's peak.
* Leaves out: the follower's gate load on TRIG (trim measures tau on the macro's TRIG) and the fixture.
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
