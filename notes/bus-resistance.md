# Bus resistance of the drawn clamp, by hand

The extraction is C only, so the resistance of the clamp's supply metal is counted here, from the
squares that layout/draw.tcl draws. Budget: 50 mohm for each of VDD and VSS, from the pin to every
finger and back. Sheet and via figures are the kit's (Magic's sky130A.tech):
met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq; mcon 9.3, via1 4.5, via2 3.41, via3
3.41 ohm a cut; licon to diffusion 185 ohm a cut. Cuts counted in build/layout/clamp.gds.

## What is drawn

One row of 300 fingers, 20/0.18 um, 0.48 um apart: 301 strips, each 20 um long, with met1
0.26-0.28 um wide on it (the generator's 0.23 um, widened under the vias). The 151 even strips (both
ends among them) are sources, the 150 odd ones drains.

- VSS: each source strip has via1 along its length (62 cuts) to a met2 strap 0.38 um wide, which runs
  down 0.25 um past the diffusion into the VSS bar: met2 (6.75 um), met3 and met4 (6.35 um), 158 um
  long, with via2 and via3 over the whole bar (5895 cuts each). The p+ ring's lower side lies under it.
- VDD: each drain strip has a via1 and via2 stack along its length (60 and 48 cuts) to a met3 plate
  145 um wide over the whole row, which runs 1.3 um past the row into the VDD bar: met3 and met4,
  6 um wide, 158 um long, via3 over the whole bar (5502 cuts). The n-well ring's upper side is tied
  to it.
- Pins: VDD and VSS are labelled on the bars' met4 over 140 um of their length. The bars are meant to
  be joined along that length by the domain's rail metal (the clamp sits under its rail).

## Counting

Each finger carries I/300. An inner source strip gathers two fingers, an end one one, and every drain
strip two. For N strips in parallel carrying shares i_k of I, the resistance seen by I is
R_strip x sum(i_k^2)/I^2: R_strip/150.5 for the sources, R_strip/150 for the drains. A strip or
plate fed uniformly along a length l and tapped at one end has R/3 on average (R/2 at its far end).

VSS, one source strip: met1 parallel with met2, 1/(0.26/0.125 + 0.38/0.125) = 0.195 ohm/um,
20 um = 3.91 ohm, /3 = 1.30 ohm; mcon 9.3/55 = 0.17 ohm; via1 4.5/62 = 0.07 ohm; lead 0.25 um of
met2 0.38 wide = 0.08 ohm. Total 1.63 ohm, /150.5 = 10.8 mohm (15.1 mohm to the farthest point of a
strip). Bar: met2 from the straps to the via field, 0.6 um over 144 um, 0.5 mohm; via2 and via3
3.41/5895 each, 1.2 mohm. **VSS: 12.5 mohm.**

VDD, one drain strip: the stack, vertical only: mcon 9.3/55 + via1 4.5/60 + via2 3.41/48 = 0.32 ohm,
/150 = 2.1 mohm. Plate: met3 fed along 19.45 um and then 1.3 um to the bar's vias, 145.2 um wide:
0.047 x (19.45/3 + 1.3)/145.2 = 2.5 mohm (6.7 mohm from the plate's far edge). Via3 3.41/5502 =
0.6 mohm. **VDD: 5.2 mohm.**

| | VDD | VSS | budget each |
|---|---|---|---|
| pin to every finger (mean) | 5.2 mohm | 12.5 mohm | 50 mohm |
| drop at 1.33 A | 7.0 mV | 16.6 mV | 66 mV |
| drop at 2.0 A | 10.5 mV | 25.0 mV | 100 mV |

Both are met with room, as long as the bars are joined along their length. Against the margin:
the worst extracted peak rail (CI's `signoff run signoff/nildar.toml`, driver and clamp extracted,
C only) is 2.693 V at 1.33 A and 2.947 V at 2.0 A (ss_cold_rlow), 1.307 V and 1.053 V under the
4.0 V limit; the bus adds 23.6 mV and 35.5 mV (VDD and VSS together), 1.8 % and 3.4 % of that
margin. With the contacts below (42.5 mohm) it adds 80 mV and 121 mV, under 12 % of the margin.

Fed at one point at the middle of a bar instead, the bar itself adds about 37 mohm (VSS, met2 to met4 6.35 um wide,
72 um each way, R/3 of each half: 49.9 mohm in all) or up to 47 mohm (VDD, met3 and met4 6 um wide,
an upper bound that leaves out the plate beside the bar: up to 52 mohm in all), over the budget. So
the VDD and VSS pins are labelled over 140 um of the bars, and the datasheet is to ask for the
domain's rails to strap them along that length (pending: datasheet).

## Listed apart: the contacts to the diffusion

58 licon cuts on each strip, 185 ohm each: 3.19 ohm a strip, 21.2 mohm on the sources and 21.3 mohm
on the drains, 57 mV at 1.33 A for the two together. They belong to the transistor, not to the
bus, and neither the C-only extraction nor this count carries them into a run; whether the kit's
model already holds them in its source and drain resistance is not checked here.

## Not counted

The gate straps (met1 0.59 um wide, 146 um long, joined at both ends of the row: 31 ohm end to end
each) carry only the gate's charge. The rings carry no clamp current. The bars' inductance is not
extracted (Magic extracts none).
