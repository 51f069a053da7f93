Nildar loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.param vdd=1.8 vhold=4.0
* the tlp level at 1.33 A, which the control block seeks (1.33 there too)
.param vfeed={50*1.33+vhold}
.csparam vinj_top={vhold}
.include fixture.spice

* macro, as leaves, with the injection between trig and the follower gate
Xdet vdd_mac vss_die trig vdd_mac vss_die vss_die nildar_rc_detector
Vinj trig_f trig dc 0 ac 1
Xdrv vdd_mac vss_die trig_f gate nildar_driver
Xcl vdd_mac vss_die gate nildar_clamp
Vgnd vss_pin 0 0

* feed
Vfeed feed 0 {vfeed}
Rfeed feed vdd_pin 50
.control
set num_threads=1
* C_rc is open at dc, so Vinj's dc value holds the on-state, and no margin is printed unless it carries 1.33 A
* swept down from the clamp's full on-state: near 0 V the rail would climb to the feed's 70 V and the op fail
dc vinj $&vinj_top 1 -0.005
meas dc vinj_found when i(vmacro)=1.33 fall=1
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
