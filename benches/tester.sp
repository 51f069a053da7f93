Nildar tester
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 v_lo=1.62 r_load=16.2k tail_mv=3 n_avg=256
.csparam n_avg={n_avg}
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
* the domain's idle load: 100 uA at v_lo
Rload vdd_die vss_die {r_load}
Vgnd vss_pin 0 0

* force
* {v_lo}, +300 mV at 2 us with a 30 ns edge, less the last {tail_mv} mV (1 %) that settle with 150 ns
* the tail, noise and resolution here are stated worst cases, and the trim's decoupling limit rests on them
Vfrc frc frc_tail pwl(0 {v_lo} 2u {v_lo} 2.03u {v_lo+0.3-tail_mv*1m})
Vtail frc_tail 0 exp(0 {tail_mv*1m} 2.03u 150n 1 1)
Rfrc frc vdd_pin 0.5
.control
set num_threads=1
* gear damps the bonds' 251 MHz ring that trapezoidal steps keep alive (notes/tester-numerical-ringing.md)
option method=gear
tran 5n 8u 0 5n

* measures
meas tran ipre avg i(vgnd) from=1.5u to=1.95u
meas tran i200 find i(vgnd) at=2.2u
let di_200ns_ua = (i200 - ipre)*1e6
* tau on the macro's trig, which the tester can't see, from 0.6 to 0.2 of its peak
meas tran vtrig_pk max v(xdut.trig) from=2u to=2.2u
let v06 = 0.6*vtrig_pk
let v02 = 0.2*vtrig_pk
meas tran t06 when v(xdut.trig)=v06 fall=1 from=2.03u
meas tran t02 when v(xdut.trig)=v02 fall=1 from=2.03u
let tau_trig_ns = (t02 - t06)/ln(3)*1e9
print di_200ns_ua tau_trig_ns

* digitiser
* the record is the mean of n_avg repeats of the step, each repeat with its own channel noise
* 5 ns samples; 10 nA and 100 uV rms a sample and repeat, seeded by the run's seed (sgauss), so
* 1/sqrt(n_avg) of that in the mean; 1 nA and 50 uV steps a repeat, 1/n_avg in the mean
let i_raw = i(vgnd)
let v_raw = v(vdd_pin)
linearize i_raw v_raw
let i_meas = i_raw + 10n/sqrt(n_avg)*sgauss(i_raw)
let v_meas = v_raw + 100u/sqrt(n_avg)*sgauss(v_raw)
let i_lsb = 1n/n_avg
let v_lsb = 50u/n_avg
let i_pin = i_lsb*floor(i_meas/i_lsb + 0.5)
let v_pin = v_lsb*floor(v_meas/v_lsb + 0.5)
wrdata tester_trace.txt i_pin v_pin
.endc
.end
