# Nildar review table

Each finding of the plan's design review (F1 to F8), each case of the second review of the plan
(R1 to R4) and each finding of the review of the revised plan (G1 to G5), with the test or run
that shows it handled, or what is still open and why. Figures are after trim unless a line says
code 4, from the run `signoff run signoff/nildar.toml` in `.ci/run` on a clean clone of commit dccf24f (driver with M_d; notes/spike-level.md)
(report build/signoff/nildar/report.json, bench logs under build/signoff/nildar/spec/), with the
driver and clamp extracted (C only) and the detector's schematic, unless a line says schematic.

## Design review of the plan

| id | finding | handled by | run or test | status |
|---|---|---|---|---|
| F1 | straps as a mask option can't hold a per-die code | TRIM2..0 are gate-only inputs of netlist/nildar.spice; every bench ties them to the rail or VSS nets as wires (vdd_mac, vss_die), never to a source; nildar.trimrun sets them per die from the tester's code | the macro lines of every deck in benches/; tests/test_trimrun.py::test_straps_follow_the_code_bits | handled in the benches; docs/datasheet.md (Straps and trim) states the link's duty: a direct tie, no keeper current, valid from the first ns of an unpowered event |
| F2 | the tester's trace is the pin current, not the detector's | benches/tester.sp records the pin current and pin voltage through the fixture (0.5 ohm force line, 30 ns edge, 100 uA idle load, a 150 ns settling tail of the last 1%, seeded channel noise, the mean of 256 repeats); nildar/trim.py fits after the edge and 100 ns of settling, with C_dec and G fitted | trim_fit: the fitted tau(4) against tau(4) on the macro's TRIG, same die, 27 C: 0.00 to 1.80 % over 8 samples at tt, ss_cold, ff_hot (limit 2 %); `make trim-decoupling`: within 0.45 % at 20 to 300 pF at five corners | handled |
| F3 | the trim fit sees a second decay from the clamp gate | two decays and a baseline fitted on the charge; the detector's is the one in 150 to 600 ns with the larger charge | tests/test_trim.py: double exponentials with the other decay slower and faster, large and small; a one-exponential fit >5 % off where the procedure is within 1 % | handled |
| F4 | the spike bench never fires the clamp | benches/spike.sp: 130 V open circuit behind 50 ohm for 5 ns at the pin (350 V at 10 nF, where 130 V lifts the rail 1.3 V and never fires); nildar.measure refuses (no figure) when the macro current never passed 0.5 A | spike ipeak_a 0.51 to 0.65 A over the five corners at 20 and 100 pF, 0.59 to 1.41 A at 10 nF; test_recovery_refuses_a_clamp_that_never_fired | handled |
| F5 | the loop bench has no DC on-state | benches/loop.sp: Middlebrook injection between TRIG and the follower's gate, its DC value found by a .dc sweep so that the macro carries 1.33 A; no margin is printed unless the operating point is within 5% (notes/loop-bench.md) | loop: i_op_a 1.3300 A at vinj 1.784 V (tt), 1.852 V (ss_cold), 1.662 V (ff_hot); phase margin 98.9, 102.1, 97.5 deg; 63.9 deg worst at 10 nF (ff_hot_rhigh); the on-state search now sweeps down from the clamp's full on-state (notes/loop-bench.md) | handled |
| F6 | tau_g must hold the HBM tail and still let go within 3 us | R_pd = 140 kohm, untrimmed (G1), clamp L = 0.18 um for low leakage; M_d, a diode from GATE back to TRIG, drains a powered spike's gate charge | hbm_rail_4us 3.287 V worst (ss_cold_rlow); spike_recovery 2.076 us worst (ff_hot_rhigh; 2.565 us without M_d); crossings 3.24 V and 2.061 us with M_d (notes/tau-g-window.md, notes/crossings.md) | handled at the rows' spike; recovery still grows with the spike's size: within 3 us up to about 3.7 A with M_d, by hand runs (notes/spike-level.md, three recorded attempts; pending: spike_level) |
| F7 | tlp and spike at code 4 miss the trimmed die | nildar/trimrun.py: one command runs tester, procedure and deck per die; tlp and spike at the picked code and at code 4, the worse printed (rail_peak_trim_v, rail_peak_code4_v, recovery_trim_us, recovery_code4_us beside it) | tlp, hbm, ramp, spike and trim benches in signoff/nildar.toml are commands; tests/test_trimrun.py picks the worse in both orders | handled |
| F8 | the clamp is too narrow for a follower drive with body effect and creep | M_c = 6000 um, L = 0.18 um, sized from rail = (1 + T/tau)(V_GATE + Vth_f); drawn as 300 fingers of 20 um | tlp at ss_cold, code 7: rail_peak_v 2.549 V (V_GATE 1.292 V, V_TRIG 1.833 V at 100 ns, both against the die's VSS); worst 2.703 V at ss_cold_rlow; the drawn core alone (nildar_core) 2.505 V worst; the model's rail from that equation within 2.8 to 5.6 % of the extracted (model_agreement); bus by hand 24 mV at 1.33 A (notes/clamp-sizing.md, notes/bus-resistance.md) | handled, extracted |

## Second review of the plan

| id | case | what was run | status |
|---|---|---|---|
| R1 | the locked corners pair ff with low resistance and ss with high, flattering the gate hold time, and the crossings ran only each block's shortest bench | the project's corners ff_hot_rhigh (ff, 1.98 V, 105 C, res/cap high) and ss_cold_rlow (ss, 1.62 V, -40 C, res/cap low) in signoff/nildar.toml, so every row runs there; `make crossings` for res against cap | fixed: spike_recovery 2.076 us at ff_hot_rhigh (1.625 us at ff_hot), hbm_rail_4us 3.287 V at ss_cold_rlow (2.709 V at ss_cold), after trim with R_pd = 140 kohm and M_d. The case held: the crossings are the worst corners of both rows |
| R2 | trim is proved only on a clean supply step; a 1% settling tail of the tester's supply into 100 pF rides on the detector's current and can be fitted as the detector's decay | benches/tester.sp: the last 3 mV settle with 150 ns, channel noise and resolution; nildar/trim.py fits the tail on the pin voltage and subtracts C_dec times it | fixed: trim_fit met at every sample (above); tests/test_trim.py: a 150 ns tail on 100 pF within 2 %, a 10 nF trace refused |
| R3 | the ESD and stability rows hold only for the fixture's 100 pF of decoupling, which the integrator is never told | fixture parameter cdec_pf; every row that the decoupling moves also runs at 20 pF and 10 nF (loop also at 1 nF; spike at 10 nF with 350 V, notes/spike-level.md) | fixed: hbm 2.870 V and tlp 2.707 V worst (20 pF, ss_cold_rlow); loop 63.9 deg worst (10 nF, ff_hot_rhigh); ramp 0.0312 mA; spike 2.055 us (20 pF) and 2.165 us (10 nF), both at ff_hot_rhigh; standby 0.0024 uA. docs/datasheet.md states 20 pF to 10 nF (Operating conditions) |
| R4 | error rows have only an upper limit, so a large negative signed error passes | tau_err_pct, tau_pretrim_err_pct, fit_err_pct and draw_diff_pct are magnitudes (nildar.trim.err_pct) | fixed for the trim: tests/test_trim.py::test_err_pct_is_a_magnitude_of_either_sign (270 and 330 ns both give 10.0 %); fixed for the model: rail_err_pct = |model - extracted| / extracted x 100 (nildar.model.err_pct), tests/test_model.py with errors of each sign (2.2 and 1.8 against 2.0 both 10 %, and a model rail 5 % above and below the extracted); 3.30 to 6.23 % over the five corners, model always high |

## Review of the revised plan

| id | finding | handled by | run or test | status |
|---|---|---|---|---|
| G1 | R_pd tracking the trim trades the resistor spread for the inverse MIM spread | R_pd one untrimmed resistor, sized x1.167 to 140 kohm from the first cut's what-if runs (notes/tau-g-window.md) | hbm_rail_4us binding: 3.287 V worst after trim (ss_cold_rlow; 4.035 V at 120 kohm, first cut, schematic); spike_recovery 2.076 us worst (ff_hot_rhigh, with M_d; budget 2.7 us); the drawn core's gate capacitance left the window open (notes/tau-g-window.md) | handled |
| G2 | the corners pair res and cap, so the trim's worst die is never sampled | `make crossings`: res low with cap high at ss, -40 C and res high with cap low at ff, 105 C from the kit's own section files (signoff can't cross them: pending 'tool:' row crossings) | tau_err_pct 6.75 % and 0.81 % there, hbm over 4 us 3.24 V, spike 2.061 us, with M_d (notes/crossings.md) | handled: the hand runs, and the model's view of the trim (row model_trim): res x cap between the kit's low and high sections across every code boundary at -40, 27 and 105 C, with the fit's 2 % and 3 sigma of the chain's mismatch: 11.17 to 11.20 % worst (res x cap 1.238, 105 C, code 6, fit -2 %), limit 15 %; mean + 3 sigma of 20000 dies 9.85 to 10.04 %; the trim-weights fault fails it (31.3 % at tt) |
| G3 | the trimmed run's two passes may see two mismatch draws | every deck keeps the fixture and the macro ahead of its stimulus; pass 2 re-measures tau(4) on the tester's own deck | trim_same_draw: the second pass's tau(4) equals the first's in every sample (0 %, 24 samples) | handled |
| G4 | the fit's C dV/dt subtraction fails at 10 nF of decoupling | the procedure refuses a trace whose subtracted charge exceeds the detector's; the tester runs at the limit for rows above it (the code belongs to the die) | `make trim-decoupling`: within 0.45 % up to 300 pF at five corners, refused at 1 nF and 10 nF (notes/trim-procedure.md); tests/test_trim.py refuses a 10 nF trace | handled; docs/datasheet.md states it (Operating conditions: at most 300 pF during the tester's step) |
| G5 | half step and tempco exceed their budget, and the locked corners miss the worst trimmed die | target 297.4 ns, the temperature centre from tau on the macro's TRIG at -40, 27 and 105 C (notes/trim-centre.md); tau_trim measured on the macro's TRIG at the corner's temperature | tau_trim 6.83 % worst over 24 samples (ff_hot; M_d's capacitance on TRIG moved one tt die to code 5, 5.81 %); crossings 0.73 to 6.75 % (with M_d) | handled: the worst die at a code boundary is the model's, 11.2 % (G2), within 15 % |

