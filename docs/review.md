# Nildar review table

Each finding of the plan's design review (F1 to F8) and each case of the second review of the
plan (R1 to R4), with the test or run that shows it handled, or what is still open and why.
Figures are from the schematic at the as-drawn code 4 unless a line says otherwise, from the run
`signoff run signoff/nildar.toml` (report build/signoff/nildar/report.json, bench logs under
build/signoff/nildar/spec/). Nothing here is drawn or extracted yet.

## Design review of the plan

| id | finding | handled by | run or test | status |
|---|---|---|---|---|
| F1 | straps as a mask option can't hold a per-die code | TRIM2..0 are gate-only inputs of netlist/nildar.spice; every bench ties them to the rail or VSS nets as wires (vdd_mac, vss_die), never to a source | the Xdut / Xdet lines of every deck in benches/ | handled in the benches; the datasheet's note on the link's duty (direct tie, no keeper current, valid from the first ns of an unpowered event) comes with the datasheet (pending: datasheet) |
| F2 | the tester's trace is the pin current, not the detector's | benches/tester.sp: the 1.62 to 1.92 V step at the pin through a 0.5 ohm force line and the fixture (100 pF decoupling), 30 ns edge, 100 uA idle load (16.2 kohm); writes time, pin current and pin voltage to tester_trace.txt | tester at every corner (tester_step, printed: di_200ns_ua 20.4 to 21.1 uA); rc_tau gives the direct tau the fit is to be held against (298.3 ns at tt) | open: the fit that starts after the edge and the decoupling's settling, and its 2% check against rc_tau, come with the trim procedure (pending: trim_procedure) |
| F3 | the trim fit sees a second decay from the clamp gate | the tester trace carries both decays (the whole macro is in the deck) | none yet | open: the two-decay fit and its tests in both orders come with the trim procedure (pending: trim_procedure) |
| F4 | the spike bench never fires the clamp | benches/spike.sp: 130 V open circuit behind 50 ohm for 5 ns at the pin; nildar.measure refuses (exit 2, no figure) when the macro current never passed 0.5 A | spike: ipeak_a 0.565 A at ss_cold, 0.647 A at ff_hot (0.553 to 0.653 A over the five corners); test_recovery_refuses_a_clamp_that_never_fired | handled |
| F5 | the loop bench has no DC on-state | benches/loop.sp: Middlebrook injection between TRIG and the follower's gate, its DC value found by a .dc sweep so that the macro carries 1.33 A; no margin is printed unless the operating point is within 5% | loop: i_op_a 1.3300 A at vinj 1.742 V (tt), 1.844 V (ss_cold), 1.639 V (ff_hot); phase margin 105.3, 105.4, 104.2 deg | handled |
| F6 | tau_g must hold the HBM tail and still let go within 3 us | one budget, R_pd = 120 kohm (tau_g about 1 us), clamp L = 0.18 um for low leakage (0.24 uA at ff, 105 C) | hbm at ss_cold: rail_max_v 2.748 V, GATE 0.647 V at 900 ns; spike at ff_hot: recovery_us 1.726 us; crossings below (R1) | handled at the locked corners and the crossings within the specification's 1 us window; open past the window at ss_cold_rlow (rail 4.03 V after 1.5 us, stretch row hbm_rail_4us): R_pd tracking the trim is planned with the trim procedure (notes/tau-g-window.md; pending: hbm_tail_after_window) |
| F7 | tlp and spike at code 4 miss the trimmed die | none yet: every bench runs at code 4 | none yet | open: the trim wrapper (tester, procedure, deck; worse of trimmed and code 4) comes with the trim procedure (pending: trim_wrapper) |
| F8 | the clamp is too narrow for a follower drive with body effect and creep | M_c = 1200 fingers of 5 um (6000 um), L = 0.18 um, sized from rail = (1 + T/tau)(V_GATE + Vth_f) | tlp at ss_cold: rail_peak_v 2.569 V (V_GATE 1.412 V, V_TRIG 2.092 V at 100 ns); worst 2.806 V at ss_cold_rlow (notes/clamp-sizing.md) | handled on the schematic; the drawn and extracted core comes with layout (pending: layout_driver_clamp, nildar_core) |

## Second review of the plan

| id | case | what was run | status |
|---|---|---|---|
| R1 | the locked corners pair ff with low resistance and ss with high, flattering the gate hold time, and the crossings ran only each block's shortest bench | the project's corners ff_hot_rhigh (ff, 1.98 V, 105 C, res/cap high) and ss_cold_rlow (ss, 1.62 V, -40 C, res/cap low) in signoff/nildar.toml, so every row runs there, spike and hbm included | fixed: spike_recovery 2.264 us at ff_hot_rhigh (1.726 us at ff_hot), hbm_rail 3.546 V at ss_cold_rlow (2.748 V at ss_cold); both within their limits. The case held: the crossings are the worst corners of both rows. Past the 1 us window hbm at ss_cold_rlow reaches 4.03 V (still open, listed as hbm_tail_after_window) |
| R2 | trim is proved only on a clean supply step; a 1% settling tail of the tester's supply into 100 pF rides on the detector's current and can be fitted as the detector's decay | the tester bench (ideal edge, no tail or noise: its header says so) | not built yet: the rule is in the trim procedure's pending row (a stated worst-case settling tail and seeded current noise in the tester bench, the pin voltage recorded, C_dec dV/dt subtracted, a poor fit rejected) |
| R3 | the ESD and stability rows hold only for the fixture's 100 pF of decoupling, which the integrator is never told | fixture parameter cdec_pf; project rows hbm_rail_decoupling and tlp_peak_decoupling at 20 pF and 10 nF, loop_stability_decoupling at 20 pF, 1 nF and 10 nF | fixed: hbm 3.573 V and tlp 2.811 V at 20 pF, 2.732 V and 2.678 V at 10 nF (all at ss_cold_rlow); loop's worst phase margin 76.3 deg at 10 nF (ff_hot_rhigh) against 103.4 deg at 100 pF. The case held for the loop (10 nF costs 27 deg) and only slightly for the HBM edge. The datasheet is to state 20 pF to 10 nF (pending: datasheet); ramp, spike and standby run at 100 pF only |
| R4 | error rows have only an upper limit, so a large negative signed error passes | none yet: tau_trim, tau_pretrim and model_agreement have no bench | not built yet: the rule is in the pending rows of the trim procedure and the model (tau_err_pct, tau_pretrim_err_pct and rail_err_pct printed as magnitudes, with a test of an error of each sign and the worst picked by magnitude) |
