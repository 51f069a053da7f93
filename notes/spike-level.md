## Powered recovery grows with the spike's size (spike, ff_hot_rhigh)
The specification's spike is "a 5 ns spike"; the bench sets it by its open-circuit level behind
50 ohm (130 V at the fixture's 100 pF, design review F4). After the spike GATE decays from where
the spike's end leaves it, through R_pd, so the recovery time grows with how hard the clamp was
fired. Runs (ff_hot_rhigh: ff, 105 C, res/cap high, powered at 1.98 V):

| decoupling | spike level | peak macro current | recovery | run |
|---|---|---|---|---|
| 100 pF | 130 V | 0.65 A | 2.565 us | CI's sign-off, extracted (the row) |
| 100 pF | 200 V | 1.36 A | 2.999 us | `signoff sim ... spike --corner ff_hot_rhigh --at vspk=200`, extracted |
| 100 pF | 400 V | 3.45 A | 3.93 us | hand run, code 4, extracted |
| 10 nF | 350 V | 0.86 A | 2.758 us | CI's sign-off, extracted (the row) |

Earlier schematic hand runs (nildar.trimrun.simulate, code 4): 3.05 us at 200 V, 3.29 us at 260 V,
3.79 us at 400 V (100 pF); 3.16 us at 400 V and 3.72 us at 600 V (10 nF). The rows hold for spikes
that drive the clamp up to about 1.2 A; a harder powered event keeps it on for more than 3 us.

## Where the time goes
Hand runs of the bench's own deck (nildar.trimrun.body at a fixed code, the header and cells that
`signoff sim` wrote for ff_hot_rhigh, benches/.spiceinit in the run folder; extracted driver and
clamp, detector schematic), GATE, TRIG, rail and macro current probed:
- During the spike TRIG follows the rail (2.6 V at 200 V, 4.6 V at 400 V) and the follower takes
  GATE to 1.85 V and 3.62 V. When the spike ends the rail falls, the clamp's gate charge is shared
  and GATE is left at 0.88 V (200 V) or 1.34-1.41 V (400 V) about 10 ns later.
- Then nothing but R_pd drains GATE: the follower is off, since TRIG is below GATE (-0.27 V and
  -1.1 V 10 ns after the end). At 400 V the clamp takes 1.0-1.1 A from the supply and pulls the
  rail to 0.72-0.85 V through the bench's 1 ohm for about 1 us.
- Below 0.4 V GATE falls e-fold in about 1.1-1.2 us (0.317 to 0.204 V in 0.5 us at 200 V), and the
  1 uA band is met below about 72 mV (the clamp's 0.227 uA at 105 C). From the post-spike level to
  the band takes ln(V_post / 72 mV) of these: 2.5 at 0.88 V, 3.0 at 1.4 V.
- The HBM tail is different (hbm, ss_cold_rlow, code 0, 4 us, extracted): as the clamp lets go the
  rail rises (1.47 V at 0.2 us to 3.27 V at 1.7 us), and C_rc holds TRIG at 0.46-0.55 V from 0.4 to
  1.2 us; after the first 5 ns GATE is never more than 0.41 V above TRIG (at 0.3 us). After a
  powered spike the rail is flat (or recovering from the sag) and TRIG falls to about 0 while GATE
  stays high.
So the powered recovery and the HBM tail differ in GATE - TRIG: that is what attempt 1 uses.

## Attempt 1: a diode from GATE back to TRIG (M_d)
Idea: a diode-connected nfet from GATE (drain and gate) to TRIG (source). While the follower drives,
TRIG leads GATE by the follower's threshold and M_d is reversed. After a powered spike TRIG falls
and M_d dumps the gate charge into TRIG, whose R_rc drains it: GATE is held to TRIG + V_d instead of
decaying from its post-spike level through R_pd alone. In the HBM tail at ss, -40 C, GATE - TRIG
stays below 0.41 V, under an lvt device's threshold there, so M_d takes no charge where the tail is
held. The threshold is lowest at 105 C, where the recovery is slowest; there the HBM tail's GATE -
TRIG reaches 0.94 V (ff_hot_rhigh, code 7) and M_d does shorten the tail, but the clamp is strong
and the rail's maximum is the first 2 ns (2.578 V; 2.579 V with an lvt 4/0.15 M_d, hand runs over
4 us). No static path: at rest GATE = TRIG = 0, and in a power-up ramp TRIG leads GATE.
Sizing (hand runs, code 4, the main branch's extracted cells with M_d added undrawn; trapezoidal, as
the bench; 200 V / 400 V): nfet_01v8 2/0.15 2.697 / 3.315 us; nfet_01v8 10/0.15 2.606 / 3.243 us;
lvt 4/0.15 2.569 / 3.129 us; lvt 20/0.15 2.664 / 2.959 us (against 2.999 / 3.934 us without). A wider
M_d lowers V_d, but TRIG (3.6 pF) takes the dumped charge and rises to 0.5-0.6 V at 400 V, so the
gain flattens. Taken: lvt 2 x 10/0.15 um.
Change: Md in xschem/nildar_driver.sch, drawn right of M_f in layout/draw.tcl (middle strip and both gates
on the gate bar, outer strips to TRIG on met3 over M_f). `signoff run signoff/nildar_core.toml`:
DRC and LVS pass, core_tlp_peak met, planted layout fault caught.

Runs, driver and clamp extracted (the drawn M_d), detector schematic:

| row or figure | corner, level | main | attempt 1 | run |
|---|---|---|---|---|
| spike_recovery | ff_hot_rhigh, 130 V | 2.565 us | 2.385 us | `signoff sim ... spike --corner ff_hot_rhigh` |
| spike_recovery_decoupling | ff_hot_rhigh, 130 V, 20 pF | 2.535 us | 2.330 us | same |
| spike_recovery_10nf | ff_hot_rhigh, 350 V, 10 nF | 2.758 us | 2.180 us | same |
| hbm_rail_4us | ss_cold_rlow | 3.277 V | 3.287 V | `signoff sim ... hbm --corner ss_cold_rlow --at t_obs_us=4` |
| tlp_peak (1.33 A) | ss_cold_rlow | 2.693 V | 2.703 V | `signoff sim ... tlp --corner ss_cold_rlow` |
| tlp_2a (stretch) | ss_cold_rlow | 2.947 V | 2.957 V | same |
| ramp_false_trigger | ff_hot_rhigh (worst) | 0.03116 mA | 0.03118 mA | `signoff sim ... ramp standby --corner ff_hot_rhigh,ff_hot,tt` |
| standby | tt, 27 C | 0.00244 uA | 0.00244 uA | same |
| tau_trim, trim_fit | tt, ss_cold, ff_hot, 8 samples | 6.26 %, 1.66 % worst | 6.83 %, 1.80 % worst | `signoff run` (below) |

"main" is CI's run of the main branch (README) except hbm_rail_4us at ss_cold_rlow (3.2766 V,
the same command on main's cells). On the schematic (M_d 20/0.15 um,
one finger): hbm_rail_4us 3.488 V against 3.486 V on main's schematic, tlp_peak 2.759 V against
2.753 V, ramp 0.02263 mA against 0.02261 mA, rows 2.142 / 2.291 / 2.085 us. The whole sign-off
of the changed tree, and what it costs the trim, is in the next subsection.

Spike level, drawn M_d, hand runs at codes 4 and 7 (the two codes the row takes the worse of),
"trap" the bench as it stands, "Gear" the same deck with `.option method=gear` (next section):

| spike level | peak current | code 4 trap | code 4 Gear | code 7 trap | code 7 Gear |
|---|---|---|---|---|---|
| 130 V | 0.65 A | 2.385 us | 2.076 us | 2.382 us | 2.010 us |
| 200 V | 1.36 A | 2.988 us | 2.350 us | 3.114 us | 2.256 us |
| 300 V | 2.40 A | 3.496 us | 2.661 us | 4.302 us | 2.534 us |
| 400 V | 3.45 A | 2.930 us | 2.921 us | 2.783 us | 2.765 us |
| 425 V | 3.71 A | - | 2.981 us | - | 2.818 us |
| 450 V | 3.98 A | 3.044 us | 3.040 us | 2.870 us | 2.870 us |
| 500 V | 4.51 A | 3.170 us | 3.152 us | 2.982 us | 2.970 us |

Main's cells, Gear (codes 4 / 7): 130 V 2.564 us (code 4), 180 V 2.878 / 2.875 us, 200 V 2.994 /
2.990 us, 400 V 3.922 us (code 7); trapezoidal gives the same within 5 ns at 130 and 200 V.
Result: with Gear the recovery stays within 3 us up to 425 V (3.71 A), against about 200 V (1.36 A)
on main. It still grows with the spike: above 3.7 A the post-spike GATE (1.4 V at 700 V) and the
clamp's sag of the powered rail, whose recovery holds TRIG up through C_rc, keep GATE above the band
(3.57 us at 700 V, undrawn M_d, Gear). With the bench as it stands, the trapezoidal ringing below
reads 3.11 us at 200 V and 4.30 us at 300 V: under it the level does not improve.

### The whole sign-off of attempt 1
`signoff run signoff/nildar.toml -j 2` of the changed tree (driver and clamp extracted with the
drawn M_d, detector schematic; real 34 min): spec 18 of 19 met, model_agreement open as on main,
faults 2 of 2 caught; `signoff run signoff/nildar_core.toml`: PASS. Against CI's run of main:
- spike_recovery 2.385 us worst (ff_hot_rhigh; 2.565 us on main); tt 0.921 (1.057), ss_cold 0.563
  (0.593), ff_hot 2.145 (1.938), ss_cold_rlow 0.511 (0.473). ff_hot reads worse only through the
  ringing of the next section: the same decks with Gear read 1.625 us (code 1) and 1.588 us (code 4).
  spike_recovery_decoupling 2.330 us worst (2.535), spike_recovery_10nf 2.180 us worst (2.758).
- tlp_peak 2.703 V worst (2.693), tlp_2a 2.957 V (2.947), hbm_rail 2.850 V (2.839), hbm_rail_4us
  3.287 V (3.277), ramp_false_trigger 0.03118 mA (0.03116), standby 0.00244 uA (0.00244),
  loop_stability 97.0 deg worst (97.0), 63.9 deg with 10 nF (63.5).
- Trim, the cost: M_d's capacitance on TRIG (its source junctions and overlap, and the met3 lead:
  extracted TRIG-GATE 9.7 fF against 3.6 fF, TRIG-VSS 6.5 fF against 2.8 fF) lengthens tau(4) by
  about 0.55 % (tester, ff_hot_rhigh: 397.13 against 394.97 ns), nearer the code 4/5 boundary at tt
  (305.7 ns on TRIG). At tt sample 6 the fit read 309.3 ns (1.15 % high) and picked code 5:
  tau_trim 5.81 % there, 1.59-2.25 % for the other seven (main: 0.92-1.57 %). Worst over the corners: tau_trim 6.83 % (ff_hot; 6.26 % on main, limit 15 %),
  trim_fit 1.80 % (ff_hot; 1.66 %, limit 2 %). A smaller M_d or a detector re-centred by the
  0.55 % would take this back; neither was run.

## The bench's integration: trapezoidal ringing in the 1 uA band
Cause: benches/spike.sp integrates trapezoidally at a 1 ns maximum step. With M_d, the sharp turn-on
after the spike starts an undamped numerical ring: at 6 us (300 V, code 4, M_d undrawn, leaf
currents sensed) the detector's MIM current alternates between -1.83 and +1.83 uA and the clamp's
between +1.30 and -0.53 uA on consecutive 1 ns steps, so i(vmacro) alternates between -0.52 and
+1.30 uA about its real 0.39 uA and the band reads the ring as current. A check that it is
numerical: drawn M_d, 300 V, code 4: trapezoidal at 1 ns 3.496 us, trapezoidal at a 0.2 ns maximum
step 2.663 us (71 s a run), Gear at 1 ns 2.661 us. Main's cells do not ring (above).
Fix, taken with M_d: `.option reltol=1e-6 method=gear` in benches/spike.sp, as benches/tester.sp
already integrates (notes/tester-numerical-ringing.md).

## Attempt 2: limit the peak (with M_d)
Idea: the post-spike GATE grows with the peak (1.85 V at 200 V, 6.4 V at 700 V), so clamp TRIG or
GATE above what the TLP needs (TRIG 2.04 V, GATE 1.39 V at 1.33 A, ss_cold_rlow; GATE 1.46 V at
ff_hot_rhigh). Change (hand runs, main's extracted cells, M_d lvt 20/0.15 and the limiter undrawn,
code 4, Gear): (a) four diode-connected nfet_01v8 20/0.15 in series from TRIG to VSS; (b) three
diode-connected nfet_01v8 100/0.15 in series from GATE to VSS.
Runs: 700 V 3.361 us (a) and 3.171 us (b), against 3.567 us with M_d alone; peaks unchanged (GATE
6.36 V and 6.37 V, TRIG 7.26 V and 7.28 V); tlp at ff_hot_rhigh, code 7 (trapezoidal, as the
bench): 2.285 V with (a) against 2.259 V.
Result: no limit. Cause: on the spike's edge the rail rises by volts in about a nanosecond, so C_rc
pushes tens of mA into TRIG and the 80 um follower, TRIG volts above GATE, sources of the order of
100 mA; a limiter must sink that at a voltage just above the TLP's, while a diode stack's knee
moves by about x2 between ss, -40 C and ff, 105 C. One sized for the spike loads TRIG in the TLP at
ff (a) and the GATE in the TLP (b).

## Attempt 3: less clamp leakage (with M_d)
Idea: the band is met below n V_T ln(1 + 1 uA / I_leak); a longer clamp L cuts I_leak, so GATE may
stop higher. `op` of 300 fingers of 20 um at ff, 105 C, Vds 1.98 V: 0.225 uA at L = 0.18 um,
0.194 uA at 0.22 um, 0.086 uA at 0.25 um (band about 116 mV against 72 mV: tau_g x ln(116/72), about
0.5 us earlier); drive at Vgs 1.46 V, Vds 2.2 V: -7.5 % and -20 %.
Change (schematic, hand runs): clamp L = 0.25 um, R_pd L = 100 um to keep tau_g = R_pd x C_gate
(C_gate x 1.39), M_d lvt 20/0.15.
Runs: spike at ff_hot_rhigh, code 4, Gear: 1.986 us at 200 V and 2.448 us at 400 V (2.257 and 2.809
us with M_d alone, schematic); hbm over 4 us at ss_cold_rlow, code 0: 4.147 V (limit 4.0 V,
budget 3.5 V); tlp 1.33 A at ss_cold_rlow, code 0: 2.919 V (2.697 V).
Result: misses hbm_rail_4us. Cause (by hand): at ss, -40 C, the longer channel needs more gate for
the tail's current (less drive, a higher threshold), so the same tau_g lets go with more charge
left; keeping R_pd at 140 kohm would hold the tail but lengthen tau_g by 39 %, about 0.45 us at
1.15 us, which takes back the 0.5 us (not run).

## Best figure and the row
Best: attempt 1 (M_d, drawn), ff_hot_rhigh, 100 pF: 425 V behind 50 ohm, 3.71 A peak, recovered in
2.981 us (code 4; 2.818 us at code 7), Gear; main: 200 V, 1.36 A, 2.999 us (sign-off). With the
bench as it stands (trapezoidal, 1 ns) attempt 1 reads 3.114 us at 200 V (code 7): the figure needs
the bench's Gear fix. Both are in the design and the bench now (xschem/nildar_driver.sch, layout/draw.tcl,
benches/spike.sp); the README's CI run gives the rows with them. The row stays open: the recovery still grows with the spike's size, and a
spike above about 3.7 A at ff, 105 C, res high keeps the clamp on past 3 us.
