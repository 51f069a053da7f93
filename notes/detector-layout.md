# nildar_rc_detector layout

The detector is drawn by the nildar_rc_detector section of layout/draw.tcl (`make layout`, which writes
build/layout/nildar_rc_detector.gds). The cell is 99.9 x 34.0 um inside its p+ ring (100.15 x 34.25 um
with the ring's implant, 3430 um2 as signoff reads it), so it fits the macro's 40 um row.

## Floorplan

From left to right the cell holds the three trim switches, the resistor row and the two MIM
units, inside one p+ ring on VSS.

- Switches. S0, S1 and S2 (nfet_01v8, 2 fingers of 5/0.15 um) are stacked along y at the left,
  S0 lowest. The outer strips (source) of each switch go down to the bar below it and the middle
  strip (drain) up to the bar above, so the bars are VSS, N1, N2 and N3 from the bottom and each
  inner bar is shared by two switches. The gates are strapped in met1 around each device, and
  each gate lead runs on met2 straight to the left edge.
- Resistor row. Nineteen res_high_po 0.69 x 12.15 um bodies from one generator call (`nx 19`),
  at one pitch (1.17 um) and one orientation, with their heads at the top and bottom.
- MIM units. Two cap_mim_m3_1 of 30 x 30 um side by side along x, 35.4 um apart. The first is
  mirrored, so that the kit's bottom-plate via strip (met4 on VDD) of each unit lies on the
  cell's outer side and the two top plates face each other. A met4 strap joins the top plates
  over the gap, and a met3 island in the gap takes TRIG down to met2. The bottom plates' met3
  continues to the top edge across the whole pair, and is the VDD port there.

Horizontal tracks are met2 and vertical risers are met1, so any two nets cross without a
jumper. Adjacent heads that share a node are joined in met1.

| port | layer | where |
|---|---|---|
| VDD | met3 | top edge, 63.9 um wide over both MIM units |
| VSS | met2 | bottom edge, the whole width, over the ring's lower side with via1 |
| TRIG | met2 | right edge, y = 11.0 um |
| TRIM2, TRIM1, TRIM0 | met2 | left edge, y = 2.8, -4.6 and -12.0 um |

Coordinates are in the cell's own um (ring from y = -16.5 to 17.5 um). No met3 or met4 lies within
1.57 um of the left, right and bottom edges, and every capm and met4 lies at least 2.36 um below
the top edge.

## Unit order

The row, position 0 to 18 from the left, is D F F F F F T2 T2 T1 T0 T1 T2 T2 F F F F F D (D a
dummy, F a fixed unit, T2, T1 and T0 the units that TRIM2, TRIM1 and TRIM0 short). Each segment
is split evenly about the centre, so a sheet-resistance gradient along x adds the same first-order
change to every unit's mean position and R(code) / R(4) is unchanged. The dummies keep the end
units' surroundings equal to the inner ones; both their heads are tied to the ring, so LVS drops
them as shorted dummies.

The chain follows the schematic, TRIG to 10 fixed units to N3, 4 units to N2, 2 units to N1 and
1 unit to VSS. TRIG enters at unit 17, five fixed units lead to 13, a track below the row goes
to 5, and five more end at N3 on unit 1. From N3 a track goes to unit 6, then 6 and 7 in series,
a track to 12, then 12 and 11 to N2. From N2 unit 10, a track under unit 9 to 8, and N1 on the
joined heads of 8 and 9. Unit 9's lower head goes to the ring. Every unit is its own device in
the extracted netlist (17 resistors and the 2 dummies).

## Results

| check | result | run |
|---|---|---|
| Magic DRC, full rules | 0 errors | `drc style drc(full); drc check; drc catchup; drc listall why` on build/layout/nildar_rc_detector.gds, scratch run |
| signoff drc (KLayout deck and Magic full rules) | pass | `signoff run signoff/nildar_core.toml --only drc,lvs,pex` |
| signoff lvs | match | same run |
| signoff pex | pass | same run |
| core_rc_tau_code4, extracted, 27 C | 311.7 ns tt, 389.4 ns ss_cold, 240.8 ns ff_hot (220 to 403) | `signoff run signoff/nildar_core.toml --only spec` |
| rc_tau at tt, extracted detector | 311.67 ns (schematic 298.3 ns) | `signoff sim signoff/nildar.toml rc_tau --corner tt` |
| trim at tt, three cells extracted | code 5, tau_trim 1.40 to 1.93 %, tau_pretrim 6.37 %, trim_fit 0.05 to 1.07 % (8 samples) | `signoff sim signoff/nildar.toml trim --corner tt` |
| trim_weights_swapped, patched copy | lvs match; tau_trim at tt 9.87 to 18.03 %, 5 of 8 samples over 15 % | `signoff run signoff/nildar_core.toml --only lvs` and `signoff sim signoff/nildar.toml trim --corner tt` in the copy |

The extracted tau at tt is 4.5 % above the schematic's, and the code picked at tt moves from 4
to 5. The extracted netlist puts 169.5 fF from TRIG to VDD in parallel with the two units. Magic's
extraction rules give met4 over met3 84.03 aF/um2 and 70.52 aF/um of edge, which over the two
top plates (2 x 29.6 x 29.6 um) is about 164 fF. That met4 lies over the capm top plate, which is
TRIG too and shields the met3 below it, so this coupling appears to be counted a second time on
top of the kit's MIM model. The remaining 6 fF, and 12 fF from TRIG to VSS, are the drawn wiring.

## Design failures

### TRIG island too close to the MIM units (Magic's full rules)
Cause: the first cut had the units 34 um apart, so the met3 island that takes TRIG down to
met2 was 0.77 um from each capm. Magic's full rules want 1.34 um from capm to unrelated met3
(capm.11), 20 errors.
Fix: the units 35.4 um apart, the island centred in the gap, 1.4 um from each capm. Run: the
scratch Magic DRC above, 20 errors before and none after.

### Top plates could not be joined between two units in the same orientation
Cause: the kit's generator draws a bottom-plate via3 strip (met4 on VDD) along one side of every
unit, even with `bconnect 0`. With both units in one orientation, that strip stood between the
two top plates, and met4 could not pass it within the 2 um kept free below the top edge.
Fix: the first unit is mirrored, so that both strips lie on the outer sides and the top plates
face each other across a clear gap. Seen in the generator's cell (scratch Magic run) before the
first DRC.
