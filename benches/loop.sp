* Nildar bench loop: stability of the clamp's on-state loop at 1.33 A
* Row: loop_stability (phase_margin_deg). The loop: rail -> C_rc -> TRIG -> follower -> GATE -> clamp
* current -> rail, closed through the rail's impedance (50 ohm feed, 100 pF decoupling, bonds).
* The leaves are instantiated here one by one (the same three as netlist/nildar.spice), so that a
* Middlebrook voltage injection Vinj can sit between the detector's TRIG and the follower's gate:
* TRIG is a high-impedance node (R_rc || C_rc) and the follower's gate higher still (its gate capacitance
* is bootstrapped by its source), so no replica load is needed.
* On-state: at DC C_rc is open and TRIG sits at 0 V, so Vinj's DC value stands in for the charge that
* C_rc holds during a pulse. A .dc sweep of Vinj finds the value at which the macro carries 1.33 A from
* the TLP level (50 ohm x 1.33 A + 4.0 V behind 50 ohm); the operating point must then show 1.33 A +-5 %,
* or the deck reports an error and prints no margin.
* Return ratio T = -v(trig)/v(trig_f) from a .ac run, written to loop_ac.txt (f, Re T, Im T).
* |T| rises through 1 at low frequency (C_rc's high-pass) and falls through 1 at high frequency;
* `python3 -m nildar.measure margin` (the bench's post step) prints phase_margin_deg, the smallest of
* 180 deg less |phase of T| over every crossing, with n_cross and f_cross_hi_mhz.
* Prints: vinj_op_v (V, Vinj's DC value), i_op_a (A, the macro current at the operating point).
* The decoupling is the fixture's {cdec_pf} (100 pF unless a row sets it: loop_stability_decoupling runs
* 20 pF, 1 nF and 10 nF). Not covered here: large-signal ringing (tlp and hbm show it).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.param vdd=1.8
* the TLP level at 1.33 A, the figure that the control block below seeks (1.33 there too)
.param vfeed={50*1.33+4.0}
.include fixture.spice
* the macro's three leaves, straps at code 4, with the injection between TRIG and the follower's gate
Xdet vdd_mac vss_die trig vdd_mac vss_die vss_die rc_detector
Vinj trig_f trig dc 0 ac 1
Xdrv vdd_mac vss_die trig_f gate driver
Xcl vdd_mac vss_die gate clamp
Vgnd vss_pin 0 0
Vfeed feed 0 {vfeed}
Rfeed feed vdd_pin 50
.control
set num_threads=1
dc vinj 0 4 0.005
meas dc vinj_found when i(vmacro)=1.33 rise=1
set vop = $&vinj_found
alter vinj dc = $vop
op
let i_op_a = i(vmacro)
let vinj_op_v = $vop
print vinj_op_v i_op_a
if abs(i_op_a - 1.33) > 0.05*1.33
  echo "Error: the operating point does not carry 1.33 A +-5 %, so the loop is not in its on-state"
else
  ac dec 100 10k 20g
  let tret = -v(trig)/v(trig_f)
  let tre = real(tret)
  let tim = imag(tret)
  wrdata loop_ac.txt tre tim
end
.endc
.end
