* Nildar bench hbm: a 2 kV human-body-model discharge into the unpowered rail, observed for 1 us
* Row: hbm_rail (rail_max_v). The HBM network: 100 pF and 1.5 kohm in series, its source stepping to 2 kV
* with a 1 ns edge; an uncharged 100 pF behind a step is the charged 100 pF of the model, so the pin
* current peaks at 2 kV / 1.5 kohm = 1.33 A and decays with 150 ns. The rail is unpowered before.
* Prints: rail_max_v (V, the die rail's maximum from 0 to {t_obs_us} us), i_peak_a (A, the pin current's peak),
* i_end_ma (mA, the pin current when the window ends: what is left of the discharge),
* vgate_600ns_v, vgate_900ns_v (V, the clamp gate in the tail) and rail_900ns_v (V): the tau_g note reads them.
* {t_obs_us} (default 1, the specification's window) sets how long the rail is observed; the project's
* stretch row hbm_rail_4us runs it at 4 us to print the tail that follows the window.
* Not covered here: the trimmed code (straps at code 4), tester parasitics beyond the 1 ns edge.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rc_detector.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/clamp.spice
.include ../netlist/nildar.spice
.param vdd=1.8 t_obs_us=1
* The rail after 0.5 us is held by the decoupling and the HBM capacitor against a clamp current of a few
* mA: at the default reltol (1e-3) that tail carries up to 0.02 V of integration error (ff_hot_rhigh:
* 2.620 V against 2.643 V at 1e-5). 1e-5 agrees with 1e-6 within 0.1 mV at ss_cold_rlow.
.option reltol=1e-5
.include fixture.spice
Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar
Vgnd vss_pin 0 0
Vhbm hbm_src 0 pwl(0 0 1n 0 2n 2000)
Chbm hbm_src hbm_c 100p
Rhbm hbm_c vdd_pin 1.5k
.tran 0.2n {t_obs_us*1u + 10n}
.meas tran rail_max_v max par('v(vdd_die)-v(vss_die)') from=0 to={t_obs_us*1u}
.meas tran i_peak_a max i(vgnd) from=0 to={t_obs_us*1u}
.meas tran i_end find i(vgnd) at={t_obs_us*1u}
.meas tran i_end_ma param='i_end*1000'
.meas tran vgate_600ns_v find v(xdut.gate) at=600n
.meas tran vgate_900ns_v find v(xdut.gate) at=900n
.meas tran rail_900ns_v find par('v(vdd_die)-v(vss_die)') at=900n
.end
