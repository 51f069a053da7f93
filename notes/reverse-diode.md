# Reverse diode

Each macro carries a reverse diode beside its clamp, nildar_rdiode in nildar and nildar_3v3_rdiode in
the variant. It takes the reverse discharge (VSS driven above VDD) that otherwise flows in the
clamp's drain junctions, which on silicon sit behind a p-well path that the kit's models leave out
(notes/reverse-path.md). Both cells are the same device: the kit's sky130_fd_pr__diode_pw2nd_05v5
(p-well anode on VSS, n+ cathode on VDD) drawn as n+ stripes on VDD, each between two p+ tap
stripes on VSS.

| port | net | role |
|---|---|---|
| VDD | rail | n+ stripes (cathodes) |
| VSS | ground | p+ stripes and the p-well (anodes) |

| parameter | value |
|---|---|
| n+ stripes | N = 20 |
| stripe length | L = 310 um |
| n+ width | 0.6 um |
| p+ width | 0.6 um (21 stripes, one outside each outer n+) |
| n+ to p+ spacing | 0.3 um (difftap.3 is 0.27 um) |
| junction area, perimeter | 3720 um2, 12424 um (each stripe 186 um2, 621.2 um) |
| array | about 310 x 36.6 um |

The schematic (xschem/nildar_rdiode.sch, xschem/nildar_3v3_rdiode.sch) has one instance per n+
stripe, as the extraction has, with area and perim in um2 and um and `rs_int=981` on each.

## The kit's model in ngspice

The kit writes the diode as a level-3 ngspice diode inside a subcircuit whose instance parameters
area and perim pass straight to the device. Its per-area figures are not in one unit:

| parameter | kit's text | meaning in um2 and um |
|---|---|---|
| js | 2.75e-15 | 2.75e-15 A/um2 |
| jsw | 6e-16 | 6e-16 A/um |
| cj | sw_nsd_pw_cj x 1e-12 | about 1.35 fF/um2 at tt |
| cjsw | 3.6001e-11 x 1e-6 | 36 aF/um |
| rs | rs_int = 981e-12 | 981 ohm um2 only if area is in m2 |
| ik | 1.3e-9 / 1e-12 | 1.3e-9 A/um2 only if area is in m2 |

ngspice does not scale a diode's area by the square of `.option scale`, so the device sees the
number it is given. A DC sweep of one kit diode of 100 um2 (hand deck: sky130.lib.spice tt,
`.option scale=1.0u`, the kit's spinit as .spiceinit, ngspice-45) gives:

| area given | current at 0.6 V | current at 1.0 V | what it is |
|---|---|---|---|
| 100 (um2) | 7.6 uA | 2.08 A | physical js and jsw; rs 9.8e-12 ohm and ik 1.3e5 A, so no series resistance and no knee |
| 1e14 (Magic's 1e12 per um2) | 2.5e7 A | 1.9e12 A | 1e12 times too strong |
| 100e-12 (m2) | 1.6 pA | 73 nA | rs 9.8 ohm and ik 0.13 uA physical, js 1e12 times too weak |

So the model is physical in um2 for its saturation currents and capacitances, and in m2 for its
series resistance and high-injection knee. Here "the diode as the kit models it" is the model with
every figure read per um2 or per um: js, jsw, cj and cjsw as written, rs = 981 ohm um2 divided by
the area and ik = 1.3e-9 A/um2 times the area.

The knee is not physical where the diode works. At 1.2 A over 3720 um2 the mean junction density is
about 3e4 A/cm2, against the kit's 0.13 A/cm2. High injection in a p-well near 1e17 cm-3 begins
near 1.6e3 A/cm2 (1.6e-5 A/um2), where the injected electron density reaches the doping across
about 1 um of well. The estimates below leave the knee out and give the figure with it beside them.

## What signoff sees

signoff's LVS and simulation both read the diode in um2. In a scratch project (one cell of two
0.6 x 20 um ndiode stripes with contacts between three p+ stripes, drawn in Magic, `signoff extract`,
`signoff run --only lvs` of kind analog, `signoff sim` of kind models):

- Magic's raw extraction (the flat.spice in signoff's run folder) writes `perim=4.12e+07 area=1.2e+13`,
  while build/extracted/dcell.spice and the netlist that `signoff sim` simulates carry
  `perim=41.2 area=12`.
- LVS matches a schematic in either unit: area=12 and area=1.2e13 both pass; area=12.5 fails
  (`area=25 in the schematic and area=24 in the layout`, parallel stripes summed) and area=12.1 passes.
  The perimeter is not compared.
- A schematic written with area=1.2e13 is also simulated as area=12.
- An extra instance parameter (`rs_int=981`) passes LVS and reaches the simulated netlist.

So a schematic in um2 is matched by the drawn stripes, and every simulated row, on the schematic or
on signoff's extraction, sees physical saturation currents and capacitances. Nothing needs a 'tool:'
row. Two hazards remain, both in the model itself:

- In um2 the kit's rs is 981e-12 ohm um2 over the area, about 5e-12 ohm a stripe, so the diode
  simulates with no series resistance. `rs_int=981` on each instance (an instance parameter of the
  kit's subcircuit, which its own _esd diode sets) gives the kit's series resistance in um2: 5.3 ohm
  a stripe, 0.26 ohm for the 20. Magic's extraction does not carry it: the drawn cell simulates
  without it unless its extracted netlist gets `rs_int=981` added. Without it the reverse decks
  still run (hand runs of the 20 stripes without rs_int: 0.847 V at tt, 0.915 V at ss_cold_rlow,
  0.726 V at ff_hot, against 0.978 V, 1.053 V and 0.872 V with it), but a lumped diode of 900 um2
  (1.1e-12 ohm) stopped the reverse transient with "timestep too small" in hand runs.
- The sidewall capacitance has php = 0.2 V, so ngspice's forward-bias linearisation starts at
  0.1 V. signoff's reverse decks of the leaf, run by hand to 250 ns, stopped with "timestep too
  small" at 124.3 to 124.6 ns at tt and ss_cold_rlow, where the decaying reversed rail passes
  0.1 V, with or without 1 pF from the die to ground; a lumped diode on a copy of the model card
  stopped there with php = 0.2 V and ran through with 0.3 V. benches/reverse.sp therefore ends at
  115 ns, 1.5 ns after the pulse's fall, and reads its peak over 0 to 115 ns.

## Size

The reversed rail is the diode's junction voltage plus its series path. The series path of one
stripe is its well spreading (hole current from the two p+ neighbours across the spacing s, and under
the n+ to its middle) and the kit's rs:

    R_spread = R_s (s + w/6) / (2 N L)
    R_rs     = 981 ohm um2 / (N L w)

With R_s = 4.4 kohm/sq (Magic's sky130A.tech, as in notes/reverse-path.md), s = 0.3 um and
w = 0.6 um, R_spread = 0.142 ohm and R_rs = 0.264 ohm, 0.41 ohm together; at 3.8 kohm/sq (the kit's
sw_pw_rs) R_spread is 0.123 ohm. Counting the kit's rs on top of the spreading is conservative,
because a fitted rs already holds part of the well path of the kit's test structure.

N L sets the figure. Hand runs at ss_cold_rlow (the lowest junction temperature) of the 1.8 V
macro, with the leaf as one kit device of N L w (rs_int = 981) behind its spreading resistance,
4.4 kohm/sq, s = 0.4 um and the clamp's bodies behind 23 ohm, read 1.78 V at 3000 um of
stripe, 1.55 V at 5000 um and 1.33 V at 8000 um (the kit's rs in, no knee). 6200 um at s = 0.3 um
reads 1.41 V, a margin of 0.09 V. A wider n+ stripe lowers R_rs but adds spreading under it and
pitch; between 0.6 and 1.0 um the area for a given resistance changes by under 5 %, so the stripes
keep the narrow width. The array is about 11300 um2 for 3720 um2 of junction, well over the first
estimate of 4000 um2, because the kit's rs adds 0.26 ohm that the first estimate left out.

## The reverse row

`signoff sim signoff/nildar.toml reverse --corner C` and the same for signoff/nildar_3v3.toml, the
detector, driver and clamp extracted (the clamp merged) and the diode from its schematic (um2,
rs_int = 981):

| corner | nildar rail | diode | clamp junctions | nildar_3v3 rail | diode | clamp junctions |
|---|---|---|---|---|---|---|
| tt | 0.978 V | 0.59 A (44 %) | 0.73 A (55 %) | 0.911 V | 0.39 A (29 %) | 0.89 A (66 %) |
| ss_cold | 1.053 V | 0.59 A (45 %) | 0.72 A (54 %) | 0.997 V | 0.42 A (31 %) | 0.85 A (63 %) |
| ff_hot | 0.872 V | 0.66 A (49 %) | 0.67 A (50 %) | 0.792 V | 0.42 A (32 %) | 0.86 A (64 %) |
| ss_cold_rlow | 1.053 V | 0.60 A (45 %) | 0.72 A (54 %) | 0.998 V | 0.42 A (31 %) | 0.85 A (64 %) |
| ff_hot_rhigh | 0.872 V | 0.66 A (49 %) | 0.67 A (50 %) | 0.792 V | 0.42 A (32 %) | 0.86 A (64 %) |

The row cannot be the evidence alone: the clamp's drain junctions still take half or more of the
pulse, because the kit gives them no well resistance.

## Estimated silicon figure

Hand runs of the decks that `signoff sim ... reverse --corner C` writes (build/signoff/.../reverse/
C_itlp_1.33: cells.spice, header.spice and reverse/run.sp), with signoff's .spiceinit, after two
edits to cells.spice: the body terminal of every clamp device moved to a node BODY with
`Rwell BODY VSS 23` in the clamp's subcircuit (notes/reverse-path.md), and the anode of every
diode stripe moved to a node ANODE with `Rspread ANODE VSS 0.1419` (0.1231 at 3.8 kohm/sq) in the
diode's subcircuit. The diode keeps rs_int = 981. The variant's clamp path is taken at the same
23 ohm and, as a lower bound, at 6 ohm (the gap alone to its mv p+ ring and the seven p+ columns
between its devices).

| macro | corner | row (schematic diode) | estimate, 4.4 kohm/sq | estimate, 3.8 kohm/sq | limit |
|---|---|---|---|---|---|
| nildar | tt | 0.978 V | 1.338 V | 1.318 V | 1.5 V |
| nildar | ss_cold_rlow | 1.053 V | 1.407 V | 1.387 V | 1.5 V |
| nildar | ff_hot | 0.872 V | 1.221 V | 1.201 V | 1.5 V |
| nildar_3v3 | tt | 0.911 V | 1.268 V | 1.253 V | 1.5 V |
| nildar_3v3 | ss_cold_rlow | 0.998 V | 1.341 V | 1.325 V | 1.5 V |
| nildar_3v3 | ff_hot | 0.792 V | 1.149 V | 1.133 V | 1.5 V |

In these runs the diode carries 1.21 to 1.23 A of nildar's 1.33 A and 1.05 to 1.07 A of the
variant's; the clamp's junctions fall to 23 to 26 mA and its channel to under 11 mA. The rest is
in the driver's own junctions (77 to 84 mA in nildar, 0.24 A in the variant), which the kit also
leaves without well resistance. Variations at ss_cold_rlow, 4.4 kohm/sq:

| run | nildar | nildar_3v3 |
|---|---|---|
| as above | 1.407 V | 1.341 V |
| the driver's bodies also behind 23 ohm | 1.438 V | 1.434 V |
| the clamp's bodies behind 74 ohm (tt) | 1.344 V (tt) | |
| the variant's clamp bodies behind 6 ohm | | 1.322 V |
| knee at the onset of high injection, ik = 1.6e-5 A/um2 | 1.477 V | |
| the kit's knee, ik = 1.3e-9 A/um2 | 1.668 V | 1.582 V |

The estimate holds 1.5 V at every corner run, with 0.09 V to spare at ss_cold_rlow in nildar and
0.07 V with the driver's junctions starved as well. Read with the kit's own knee it does not:
1.67 V and 1.58 V. That knee lies four decades below the physical onset of high injection, and
with the knee at the onset the figure is 1.48 V.

## Leakage and capacitance

From a hand deck of the leaf alone (build/netlist/nildar_rdiode.spice, sky130.lib.spice tt and ff,
DC operating point and an AC run at 1 MHz), against js x A + jsw x P = 17.7 pA at the model's
30 C reference:

| figure | value |
|---|---|
| leakage at 1.8 V, 27 C (tt) | 12 pA (48 pA read, 36 pA of it ngspice's gmin across 20 devices) |
| leakage at 1.98 V and at 3.63 V, 105 C | 40.5 nA |
| capacitance at 0 V, tt | 5.47 pF (5.02 pF area, 0.45 pF sidewall) |
| capacitance at 1.8 V, tt / ff | 3.35 pF / 2.81 pF |
| capacitance at 3.3 V, tt / ff | 2.81 pF / 2.35 pF |

Every simulated row reads this diode in um2 through signoff, with the schematic or, once drawn, with
signoff's extraction: these are the figures the rows see.

## Rows on the rail

`signoff sim signoff/CONFIG.toml BENCH --corner C`, one at a time, the detector, driver and clamp
extracted (the clamp merged) and the diode from its schematic in um2 with rs_int = 981. The figure
before the diode is doc/datasheet.md's (the worst over the corners it lists, where the row runs at
more than one). The datasheet gives the trim rows over three corners only, so they have no figure before.

| macro | row | corner | figure | before | limit |
|---|---|---|---|---|---|
| nildar | standby | tt | 0.00249 uA | 0.00244 uA | 1 uA |
| nildar | leak_hot | ff_hot | 0.267 uA | 0.226 uA | 5 uA |
| nildar | ramp_false_trigger | ff_hot_rhigh | 0.0343 mA | 0.0315 mA | 2 mA |
| nildar | ramp_false_trigger_decoupling (20 pF, 10 nF) | ff_hot_rhigh | 0.0343 mA, 0.0339 mA | 0.0315 mA | 2 mA |
| nildar | spike_recovery | ff_hot_rhigh | 2.079 us | 2.079 us | 3 us |
| nildar | spike_recovery_decoupling (20 pF) | ff_hot_rhigh | 2.059 us | 2.058 us | 3 us |
| nildar | spike_recovery_10nf | ff_hot_rhigh | 2.169 us | 2.17 us | 3 us |
| nildar | spike_recovery, _decoupling, _10nf | tt, ss_cold, ff_hot, ss_cold_rlow | at most 1.628, 1.613, 1.867 us (ff_hot) | 2.079, 2.058, 2.17 us | 3 us |
| nildar | tau_trim (8 samples) | tt | 1.93 % | | 15 % |
| nildar | trim_fit (8 samples) | tt | 1.07 % | | 2 % |
| nildar | trim_same_draw | tt | 0 % | | 0.01 % |
| nildar_3v3 | standby | tt | 0.00885 uA | 0.00877 uA | 1 uA |
| nildar_3v3 | leak_hot | ff_hot | 1.576 uA | 1.536 uA | 5 uA |
| nildar_3v3 | ramp_false_trigger | ff_hot_rhigh | 0.242 mA | 0.237 mA | 2 mA |
| nildar_3v3 | ramp_false_trigger_decoupling (20 pF, 10 nF) | ff_hot_rhigh | 0.242 mA, 0.239 mA | 0.237 mA | 2 mA |
| nildar_3v3 | spike_recovery | ff_hot_rhigh | 2.827 us | 2.827 us | 3 us |
| nildar_3v3 | spike_recovery | tt, ss_cold, ff_hot, ss_cold_rlow | 1.050 to 2.146 us | 1.051 to 2.827 us | 3 us |
| nildar_3v3 | tau_trim (8 samples) | tt | 3.50 % | | 15 % |
| nildar_3v3 | trim_fit (8 samples) | tt | 1.25 % | | 2 % |

The diode's 40 nA at 105 C is the whole rise of leak_hot in both macros. The spike figures are from runs after
the fix in notes/spike-die-common-mode.md. At tt alone, with the diode in, tlp_peak reads 2.462 V,
hbm_rail 2.651 V, loop_stability 98.8 deg and model_trim 11.1 %, all met; tlp, hbm, loop and model
were not run at the other corners, and the tester and rc_tau benches not at all.
