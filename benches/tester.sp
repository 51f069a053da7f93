* Nildar bench tester: the production trim step, as a wafer tester applies it
* Serves the trim procedure (its trace); no row judges this deck's figures directly.
* Stimulus: the tester's supply forces 1.62 V, then steps to 1.92 V (+300 mV) at 2 us with a 30 ns linear
* edge, through a 0.5 ohm force line and the fixture (bonds, pad metal, 100 pF decoupling). The powered
* domain's idle load, 100 uA at 1.62 V (16.2 kohm), hangs on the die rail beside the macro.
* The straps are at the as-drawn mid code 4. The trace of the pin current (what a tester can record) and
* the pin voltage is written to tester_trace.txt in the run folder: time, i_pin, v_pin.
* Prints: i_pre_ua (uA, settled pin current before the step), di_200ns_ua (uA, pin current 200 ns after
* the edge's start, less i_pre), di_600ns_ua (same at 600 ns).
* Not covered here: the tester's settling tail and current noise (an ideal edge), the trim procedure.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Rload vdd_die vss_die 16.2k
Vgnd vss_pin 0 0
Vfrc frc 0 pwl(0 1.62 2u 1.62 2.03u 1.92)
Rfrc frc vdd_pin 0.5
.control
set num_threads=1
tran 1n 5u
meas tran ipre avg i(vgnd) from=1.5u to=1.95u
meas tran i200 find i(vgnd) at=2.2u
meas tran i600 find i(vgnd) at=2.6u
let i_pre_ua = ipre*1e6
let di_200ns_ua = (i200 - ipre)*1e6
let di_600ns_ua = (i600 - ipre)*1e6
print i_pre_ua di_200ns_ua di_600ns_ua
wrdata tester_trace.txt i(vgnd) v(vdd_pin)
.endc
.end
