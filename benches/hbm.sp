Nildar hbm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/nildar_rc_detector.spice
.include ../build/netlist/nildar_driver.spice
.include ../build/netlist/nildar_clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 t_obs_us=1 t2_us=20 kv2=0
* the tail of a few mA after 0.5 us is lost at the default reltol (notes/hbm-reltol-tail.md)
.option reltol=1e-5
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0

* stimulus
* an uncharged 100 pF behind a 2 kV step stands for the charged capacitor; kv2 adds a second
* discharge t2_us after the first, on the same network
Vhbm hbm_src 0 pwl(0 0 1n 0 2n 2000 {t2_us*1u+1n} 2000 {t2_us*1u+2n} {2000+kv2*1000})
Chbm hbm_src hbm_c 100p
Rhbm hbm_c vdd_pin 1.5k
.tran 0.2n {t_obs_us*1u + 10n}

* measures
.meas tran rail_max_v max par('v(vdd_die)-v(vss_die)') from=0 to={min(t_obs_us,t2_us)*1u}
.meas tran rail_end_v find par('v(vdd_die)-v(vss_die)') at={t_obs_us*1u+1n}
.meas tran gate_trig_tail_v max par('v(xdut.gate)-v(xdut.trig)') from=300n to={min(t_obs_us,t2_us)*1u}
.meas tran i_peak_a max i(vgnd) from=0 to={t_obs_us*1u}
.meas tran i_end find i(vgnd) at={t_obs_us*1u}
.meas tran i_end_ma param='i_end*1000'
.meas tran vgate_600ns_v find par('v(xdut.gate)-v(vss_die)') at=600n
.meas tran vgate_900ns_v find par('v(xdut.gate)-v(vss_die)') at=900n
.meas tran rail_900ns_v find par('v(vdd_die)-v(vss_die)') at=900n
.control
set num_threads=1
run
wrdata hbm_trace.txt v(vdd_die)-v(vss_die) v(xdut.gate)-v(vss_die) i(vgnd)
quit
.endc
.end
