Nildar rc_tau
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.param v_lo=1.62

* stimulus
Vdd vdd 0 pwl(0 {v_lo} 1u {v_lo} 1.001u {v_lo+0.3})
Xdet vdd 0 trig vdd 0 0 nildar_rc_detector
.control
set num_threads=1
tran 0.5n 3u

* measures
meas tran vpk max v(trig) from=1u to=1.1u
let vend = vpk*0.367879
meas tran te when v(trig)=vend fall=1 from=1.001u
let vpk_v = vpk
let tau_ns = (te - 1.0005u)*1e9
print vpk_v tau_ns
.endc
.end
