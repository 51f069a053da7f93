Design review
=============

The plan was reviewed before the design work by working concrete cases through it at the worst
corner: headroom, range, stability and start-up with real loads and parasitics, the trim's
budgets, and the time of the longest run. Each fault below was shown by such a case and fixed
in the plan before the design went on. The table gives each fault's failing case, its
severity, the fix (or the reason for none), the test or run that covers it, and its status.

Transistor figures come from ``signoff run signoff/nildar.toml`` of commit dccf24f in CI, after
trim, with the driver and clamp extracted (capacitance only) and the detector's schematic,
unless the cell names another run. Figures in a failing case are the plan's own estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 22 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - The plan set the straps as a mask option, so every die of a mask set carries one code.
       Untrimmed tau is 381 ns (+27 %) at res and cap high and 226 ns (-25 %) at res and cap low.
     - high
     - TRIM2 to TRIM0 are gate-only inputs of the top cell, tied per die to VDD or VSS by a link
       of the integrating design. Every bench ties them to the rail or VSS nets as wires, and
       nildar.trimrun sets them from the tester's code. The datasheet states the link's duty.
     - tests/test_trimrun.py, test_straps_follow_the_code_bits; row tau_trim in
       signoff/nildar.toml (1.59 to 5.81 % at tt, 0.49 to 6.83 % at ff_hot)
     - fixed
   * - F2
     - A 300 mV step puts 30 pC into 100 pF of domain decoupling against about 1 pC through the
       detector. A fit of the detector's own current passes in simulation and picks the wrong
       code on silicon.
     - high
     - benches/tester.sp records the pin current and voltage through the fixture, with a 0.5 ohm
       force line, a 30 ns edge, a 100 uA idle load, a 150 ns settling tail and seeded channel
       noise. nildar/trim.py fits from 100 ns after the edge, with C_dec and G fitted.
     - row trim_fit in signoff/nildar.toml (0.00 to 1.80 % over 8 samples at tt, ss_cold and
       ff_hot, limit 2 %); ``make trim-decoupling``, notes/trim-procedure.md (within 0.45 % from
       20 to 300 pF, five corners)
     - fixed
   * - F3
     - The step couples through the clamp's 1.5 pF of C_GD into GATE, which decays with tau_g.
       A one-exponential fit reads tau(4) 5 to 30 % off, and a -20 % read at tt picks code 1
       (+23 %).
     - high
     - The procedure fits two decays and a baseline on the charge and takes the detector's, the
       decay between 150 and 600 ns with the larger charge.
     - tests/test_trim.py, test_detector_taken_not_the_other_decay and
       test_a_one_exponential_fit_is_wrong_where_the_procedure_is_right
     - fixed
   * - F4
     - A 1 A spike from 50 ohm lifts the rail about 1 V, while the clamp needs a rail near 4.1 V
       to reach 0.5 A at ss, -40 C. The spike row never gets a figure, and the R_pd fault fails
       for the wrong reason.
     - high
     - The spike is 130 V open circuit behind 50 ohm for 5 ns (350 V at 10 nF of decoupling).
       No recovery figure is given unless the macro current passed 0.5 A.
     - row spike_recovery in signoff/nildar.toml (peak 0.51 to 0.65 A at 20 and 100 pF, 0.59 to
       1.41 A at 10 nF); tests/test_measure.py, test_recovery_refuses_a_clamp_that_never_fired
     - fixed
   * - F5
     - At DC C_rc is open and TRIG and GATE sit at 0 V, so the clamp is off. The loop bench has
       no on-state at 1.33 A, and its operating point fails or falls back to a transient one.
     - medium
     - An injection source between TRIG and the follower's gate carries a DC value found by a
       .dc sweep down from the clamp's full on-state. No margin is printed unless the macro
       carries 1.33 A within 5 %.
     - rows loop_stability and loop_stability_decoupling in signoff/nildar.toml (97.0 to 102.7
       deg at 100 pF, 63.9 deg worst at 10 nF, ff_hot_rhigh); notes/loop-bench.md
     - fixed
   * - F6
     - The HBM current is still 24 mA at 0.6 us. With tau_g of 0.3 to 0.6 us the gate lets go and
       the rail passes 4.0 V before 1 us at ss, -40 C, while at ff, 105 C recovery within 3 us
       needs tau_g below 0.65 to 1.1 us.
     - high
     - One budget for tau_g of about 1 us, with R_pd at 140 kohm untrimmed and clamp L of
       0.18 um for low leakage. M_d, a diode from GATE back to TRIG, drains a powered spike's
       gate charge.
     - rows hbm_rail_4us (3.287 V worst, ss_cold_rlow) and spike_recovery (2.076 us worst,
       ff_hot_rhigh) in signoff/nildar.toml; ``make crossings``, notes/crossings.md (3.24 V and
       2.061 us)
     - fixed at the rows' spike; recovery within 3 us up to about 3.7 A only (hand runs,
       notes/spike-level.md), pending spike_level
   * - F7
     - At ss_cold the deck's code 4 gives 369 ns while the trimmed die carries code 7, about
       284 ns. The plateau creep grows from 0.76 to 0.99 V, and no row at code 4 sees it.
     - medium
     - nildar/trimrun.py runs the tester, the procedure and the deck for each die. tlp and spike
       run at the picked code and at code 4, and the worse is printed.
     - tests/test_trimrun.py, test_worse_picks_the_larger_in_both_orders; rows tlp_peak and
       spike_recovery in signoff/nildar.toml
     - fixed
   * - F8
     - The follower's threshold with body effect is about 0.88 V at ss, -40 C, and with the
       plateau creep the rail is about 1.35 x (V_GATE + Vth_f). A 2000 um clamp gives 4.5 V.
     - high
     - M_c is 6000 um at L = 0.18 um, sized from rail = (1 + T / tau)(V_GATE + Vth_f), and drawn
       as 300 fingers of 20 um (notes/clamp-sizing.md).
     - row tlp_peak in signoff/nildar.toml (2.549 V at ss_cold, 2.703 V worst at ss_cold_rlow);
       row core_tlp_peak in signoff/nildar_core.toml (2.505 V worst); row model_agreement (2.8 to
       5.6 %)
     - fixed
   * - R1
     - The locked corners pair ff with low resistance and ss with high, which flatters the gate
       hold time. The crossings ran only each block's shortest bench.
     - high
     - The project adds the corners ff_hot_rhigh (ff, 1.98 V, 105 C, res and cap high) and
       ss_cold_rlow (ss, 1.62 V, -40 C, res and cap low), so every row runs there.
     - rows spike_recovery (2.076 us at ff_hot_rhigh against 1.625 us at ff_hot) and
       hbm_rail_4us (3.287 V at ss_cold_rlow against 2.709 V at ss_cold) in signoff/nildar.toml;
       ``make crossings``, notes/crossings.md
     - fixed
   * - R2
     - Trim is shown only on a clean supply step. A 1 % settling tail of the tester's supply into
       100 pF rides on the detector's current and can be fitted as its decay.
     - medium
     - benches/tester.sp settles its last 3 mV with 150 ns and adds channel noise and resolution.
       nildar/trim.py fits the tail on the pin voltage and subtracts C_dec times it.
     - row trim_fit in signoff/nildar.toml; tests/test_trim.py,
       test_sixteen_tester_records_on_100pf_trim_within_2pct and
       test_10nf_decoupling_dominates_and_is_refused
     - fixed
   * - R3
     - The ESD and stability rows hold only for the fixture's 100 pF of decoupling, which the
       integrator is never told.
     - medium
     - The fixture's parameter cdec_pf. Every row that the decoupling moves also runs at 20 pF and
       10 nF (loop also at 1 nF, spike at 10 nF with 350 V), and the datasheet states the range.
     - rows hbm_rail_decoupling (2.87 V worst), tlp_peak_decoupling (2.71 V worst),
       loop_stability_decoupling (63.9 deg worst), ramp_false_trigger_decoupling,
       spike_recovery_decoupling (2.055 us) and spike_recovery_10nf (2.165 us) in
       signoff/nildar.toml
     - fixed
   * - R4
     - Error rows have only an upper limit, so a large negative signed error passes.
     - medium
     - tau_err_pct, tau_pretrim_err_pct, fit_err_pct, draw_diff_pct and rail_err_pct are
       magnitudes (nildar.trim.err_pct, nildar.model.err_pct).
     - tests/test_trim.py, test_err_pct_is_a_magnitude_of_either_sign (270 and 330 ns both give
       10.0 %); tests/test_model.py, test_err_pct_is_a_magnitude_of_either_sign
     - fixed
   * - G1
     - If R_pd tracks the trim, it goes as 1/C_mim after trim. At ss_cold the die trims to code 7
       and R_pd falls to 0.85 of nominal, where the rail reaches 4.03 V after 1.5 us.
     - high
     - R_pd is one untrimmed resistor, sized up by 1.167 to 140 kohm so that its own spread fits
       the window (notes/tau-g-window.md).
     - rows hbm_rail_4us (3.287 V worst, ss_cold_rlow) and spike_recovery (2.076 us worst,
       ff_hot_rhigh) in signoff/nildar.toml
     - fixed
   * - G2
     - The corners tie res and cap, so no code boundary is sampled. A die with res x cap = 1.245
       trims to code 6 and reads +15.2 % at 105 C with the fit, mismatch and switch resistance.
     - medium
     - The model sweeps res x cap between the kit's low and high sections across every code
       boundary at -40, 27 and 105 C. Hand runs cross res low with cap high and res high with
       cap low.
     - row model_trim in signoff/nildar.toml (11.17 to 11.20 %, limit 15 %); ``make crossings``,
       notes/crossings.md (tau error 6.75 % and 0.81 %)
     - fixed
   * - G3
     - A reset that draws the kit's mismatch again gives the deck at the picked code another draw
       than the tester's trace, about 1.4 % of error that the trim never saw.
     - low
     - Every deck keeps the fixture and the macro ahead of its stimulus, and the second pass
       measures tau(4) again on the tester's own deck.
     - row trim_same_draw in signoff/nildar.toml (0 % in all 24 samples)
     - fixed
   * - G4
     - At 10 nF the supply's settling tail puts 200 uA into the decoupling against 3.6 uA from the
       detector. A fit with C off by 0.1 % reads tau -6.7 % and picks code 3 (+7.7 %).
     - medium
     - The procedure refuses a trace whose subtracted charge exceeds the detector's, and the
       tester runs at the limit for rows above it. The datasheet states at most 300 pF during the
       tester's step.
     - ``make trim-decoupling``, notes/trim-procedure.md (within 0.45 % up to 300 pF at five
       corners, refused at 1 and 10 nF); tests/test_trim.py,
       test_10nf_decoupling_dominates_and_is_refused
     - fixed
   * - G5
     - The half step is 4.8 % at codes 6 and 7, and tau rises 10.7 % from -40 to 105 C at fixed res
       and cap. The follower's gate loads TRIG, so tau on the detector alone reads a trimmed die
       up to 4 % low.
     - medium
     - The procedure aims at 297.4 ns, the temperature centre (notes/trim-centre.md), and tau_trim
       is measured on the macro's TRIG at the corner's temperature.
     - row tau_trim in signoff/nildar.toml (6.83 % worst over 24 samples, ff_hot); row
       model_trim for the worst die at a code boundary (11.2 %)
     - fixed
   * - H1
     - LEF pins along the whole macro let an integrator join the rails at the detector's end only.
       140 um of bar is about 0.5 ohm a rail, 1.3 V more at 1.33 A.
     - high
     - VDD and VSS pins lie only over the clamp's length, and the rest of each bar is obstruction.
       The datasheet asks for each pin to be strapped along its length.
     - tests/test_lef.py, test_drawn_power_pins_lie_over_the_clamp (the LEF's PIN shapes lie
       within the clamp's span in the GDS); notes/bus-resistance.md (6.9 mohm VDD, 17.8 mohm VSS,
       pins strapped)
     - fixed
   * - H2
     - The detector's row passes tau(4) from 195 to 448 ns, but 200 ns at 27 C trims to 262 ns at
       code 0 (-11.6 %) and reaches -16 % at -40 C.
     - medium
     - The row holds the tester's tau(4) at 27 C, with the corner's process, res and cap, to 220
       to 403 ns, the range that the codes can trim within 15 %.
     - row core_rc_tau_code4 in signoff/nildar_core.toml (extracted detector, every corner):
       240.8 to 389.4 ns in CI's run of 4ae69d2
     - fixed
   * - H3
     - A native M_d in the 3.3 V variant has a threshold near or below 0 V at ff, 105 C. It
       conducts from TRIG into R_pd while the clamp fires, and tau falls by a third or more.
     - medium
     - An enhancement g5v0d10v5 M_d with its threshold above 0.3 V at ff, 105 C.
     - nildar_3v3_driver's M_d, nfet_g5v0d10v5 2 x 10/0.5 um: threshold 0.70 V at ff, 105 C (notes/driver-3v3.md);
       rows md_peak_spike and md_peak_ramp in signoff/nildar_3v3.toml print its peak channel current at
       ff_hot and ff_hot_rhigh (521.4 and 559.8 uA in the spike, 0.0005 and 0.0013 uA in the ramp,
       CI's run of b602140); a hand rerun of the spike deck puts the peak 2 ns after the spike's
       falling edge, from GATE to TRIG, and at most 0.39 nA while the spike lasts; a native device in its place raised the ramp from 0.33 to 0.77 mA
       in a what-if run
     - fixed
   * - H4
     - The kit's junction models hold 1.33 A of reverse current at about 1 V, while the p-well
       path from the taps to the inner drains adds a few ohms on silicon. The row passes whatever
       the tap spacing is.
     - medium
     - The bench prints the split between channel and junctions, and a note estimates the
       junctions' series path from the drawn tap spacing and the p-well's sheet resistance.
     - row reverse_rail in signoff/nildar.toml (0.974 to 1.135 V, 97.7 % in the junctions, CI's
       run of 4ae69d2); notes/reverse-path.md (estimated silicon figure 2.05 to 2.22 V)
     - open: the estimate is over 1.5 V; the mend, a reverse device, needs its own review
       (reverse_silicon in signoff/pending)
   * - H5
     - One extracted 4 us HBM run takes about 4 minutes at 1200 fingers, and the trimmed runs,
       mismatch and faults make roughly 100 runs a macro, 30 to 45 minutes for two macros.
     - medium
     - Each bench's time per macro is measured once and kept in a budget table. The variant's
       clamp has wide fingers, no more devices than the 1.8 V clamp's 300.
     - README, CI time (each bench's time per macro, and the whole CI with both macros drawn and
       extracted: 12 min 55 s on 8 cores in CI's run of 1396eb1); nildar_3v3_clamp is 240 fingers
       of 50 um
     - fixed
   * - H6
     - The kit's only current limits are DC electromigration figures at 90 C. Held to them, 2.0 A
       needs about 300 um of met4 and 5600 mcon cuts a stack, which no clamp draws.
     - medium
     - Each strip, strap and cut is held to an adiabatic rise of at most 100 K for a 100 ns pulse
       of 2.0 A, with its ratio to the kit's RMS figure beside it.
     - notes/bus-resistance.md (the metal table at 2.0 A: 67 K worst, the VDD bar fed from one
       end; 48 K in via1)
     - fixed
   * - H7
     - cap_mim_m3_1's top plate is met4. A met4 bar run over the detector shorts TRIG to a rail or
       breaks the capm spacing.
     - high
     - The bars run along the macro's long edges outside the capm and its spacing, and the MIM's
       bottom plate joins the VDD bar's met3.
     - drc and lvs of the top cell nildar in signoff/nildar_macro.toml (SIGNOFF PASS in CI's run
       of 4ae69d2)
     - fixed
   * - J1
     - The model reads the variant's rail at 1.33 A 6 to 11 % below its schematic (3.72 against
       4.06 V at tt), low where the 1.8 V model reads high, so a 10 % agreement row on the
       extracted variant fails at its worst corner.
     - high
     - The missing term is TRIG's coupling from VDD. The rail equation took all of TRIG's
       capacitance as coupled from VDD, while on the variant C_rc's n-well, the chain and the
       thick-oxide follower's gate put about a tenth of it elsewhere, so TRIG holds only
       k = C_VT / C_TRIG of the rail's step (0.90 on the variant, 0.97 on the 1.8 V macro at tt).
       A new AC block run measures C_VT and C_TRIG at the plateau's TRIG and GATE, and the
       model divides its rail by k.
     - row model_agreement in signoff/nildar_3v3.toml against the extracted rail (0.6 to 5.6 %
       at the five corners, limit 10 %), and in signoff/nildar.toml (5.9 to 7.5 %), from
       ``signoff sim CONFIG model --corner C`` on commit 8122393; notes/model.md;
       tests/test_model.py (a k of 0.8 read back, missing and garbled coupling tables fail)
     - fixed
   * - J2
     - With a tap beside every source strip, the variant's drains see about 0.31 ohm of p-well in
       reverse, 1.46 V at tt and 1.54 V at ss_cold_rlow against 1.5 V, and the thick-oxide channel
       with GATE at VSS cannot take over. The extracted row passes regardless.
     - medium
     - A reverse diode leaf beside the clamp of each macro (the kit's diode_pw2nd_05v5, 6200 um
       of n+ stripe between p+ stripes at 0.3 um), sized from the kit model's series resistance
       and the stripes' well spreading, whose share the reverse bench prints. Each stripe carries
       the kit's 981 ohm um2 as rs_int, because the model's rs is stated per m2 where its
       saturation current is per um2.
     - row reverse_rail in signoff/nildar.toml and signoff/nildar_3v3.toml on the extracted cells,
       the diode drawn (0.98 V at tt on nildar, 1.00 V at ss_cold_rlow on nildar_3v3,
       ``signoff sim CONFIG reverse`` on commit 43a9879); the estimate by hand with the p-well
       paths, 1.407 V (nildar) and 1.341 V (nildar_3v3) at ss_cold_rlow without the kit's
       high-injection knee, 1.668 V and 1.582 V with it (notes/reverse-diode.md)
     - open: the row is met; the silicon estimate is listed (reverse_silicon) while the kit's
       knee reads it over 1.5 V
   * - J3
     - Extracted, the variant holds about as many devices as the 1.8 V macro, so its sign-off
       grows from about 1 to about 10 minutes, and CI with two more configurations nears
       30 minutes while the spec check alone moves by a quarter from run to run.
     - medium
     - Each bench's time per macro is measured at tt before the variant's extracted rows land,
       and CI is held within 30 minutes on 8 cores with no row or corner dropped.
     - README, CI time: each bench's time per macro at tt, first with each clamp finger its own
       device (1410 s for both macros), then with the clamps' identical fingers merged by
       nildar.merge (567 s); the whole of .ci/run 12 min 55 s on 8 cores in CI's run of 1396eb1,
       no row or corner dropped; tests/test_merge.py (the merged cell draws the same current in
       ngspice)
     - fixed
   * - J4
     - The variant's ramp and spike decks probed M_d by its schematic instance name. Extracted,
       M_d is two fingers under Magic's names, so ngspice finds no such vector and every row
       that reads M_d fails.
     - medium
     - nildar.trimrun finds M_d's devices in the netlist being run by their nets (gate on GATE,
       channel between GATE and TRIG) and sums their currents.
     - tests/test_trimrun.py (a two-finger netlist reads twice one finger in ngspice, a netlist
       without M_d fails); rows md_peak_spike and md_peak_ramp of signoff/nildar_3v3.toml on
       the extracted cells (488.6 to 523.1 uA in the spike, CI's run of 1396eb1)
     - fixed
   * - J5
     - The 1.8 V script's only ring procedure paints thin-oxide taps. Beside thick-oxide strips
       these break diff/tap.3 and diff/tap.21, and high-voltage n-wells need 2.0 um from other
       wells.
     - low
     - An MV form of the ring procedure (mvpsd and mvnsd with their well overlap), butted MV taps
       of at least 0.7 um, high-voltage wells at least 2.0 um apart (2.5 um as drawn between
       C_h's and the clamp's wells).
     - drc of signoff/nildar_3v3_core.toml and signoff/nildar_3v3_macro.toml (SIGNOFF PASS in
       CI's run of 1396eb1)
     - fixed
   * - K1
     - Raising R_pd to hold the clamp through the HBM tail trades against the powered recovery:
       the variant needs about 56 um of R_pd for 3.63 V at 4 us, where its recovery at
       ff_hot_rhigh is about 3.65 us, and the 1.8 V macro held to its 2.7 us recovery budget
       keeps about 2.2 V.
     - high
     - No residue row is set and R_pd is not raised for it. The residue is printed at every
       corner as a stated property, and the test flow is told to discharge the part between
       stresses.
     - rows hbm_residue_4us in signoff/nildar.toml and signoff/nildar_3v3.toml (printed, gate
       nothing): 1.24 to 3.28 V on the 1.8 V macro and 0.77 to 5.47 V on the variant over the
       five corners, worst at ss_cold_rlow (``make second-discharge`` on commit ba07e86,
       notes/second-discharge.md)
     - accepted: a stated property until the driver separates the hold from the release
   * - K2
     - At ss, -40 C, res low, GATE already stands 0.41 V above TRIG at 0.3 us. A longer hold
       lets TRIG fall and M_d drains GATE towards TRIG plus its threshold, so any later hold
       mechanism that leaves M_d in place is capped.
     - high
     - The hbm bench prints GATE above TRIG in the tail (0.3 to 4 us) at every corner, so a
       later hold is sized with M_d's cap in view.
     - rows hbm_gate_over_trig in signoff/nildar.toml and signoff/nildar_3v3.toml (printed):
       0.485 V on the 1.8 V macro and 0.806 V on the variant at tt
       (``signoff sim CONFIG hbm --corner tt`` on commit ba07e86)
     - fixed (printed)
   * - K3
     - A second 2 kV discharge on the residue peaks about 0.85 of the residue above the first:
       about 4.4 V at tt on the 1.8 V macro, over the 4.0 V of a single discharge.
     - high
     - No row is set from the supply's maximum. A make target runs a second discharge 20 us
       after the first at every corner of both macros, outside CI, and its results, failures
       too, are recorded.
     - ``make second-discharge`` (nildar.second, tests/test_second.py): the second peak is 3.60
       to 6.44 V on the 1.8 V macro and 4.94 to 11.84 V on the variant, over the single
       discharge's limit at three corners of each (notes/second-discharge.md)
     - open: recorded failures of an event that no row covers
   * - K4
     - A pull-down that tracks temperature would have to sink ten times less at the cold hold
       than in the hot recovery band, a threshold shift over 0.44 V between those corners
       against 0.26 V for the variant's M_d, and it would load the follower while the clamp
       is on.
     - medium
     - Dropped. No temperature-tracking device is added to the driver.
     - none (no device to test)
     - not built: dropped
   * - K5
     - A static level trigger that is off at 1.98 V at ff, 105 C is off at 1.98 V at every
       corner, so it can never bring a residue down to the supply's maximum.
     - low
     - The plan's wording was corrected. No static trigger is built.
     - none (no device to test)
     - not built: dropped
