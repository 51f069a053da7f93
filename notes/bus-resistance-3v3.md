# The variant clamp's metal: bus resistance and pulse heating

The extraction is C only, so the resistance of nildar_3v3_clamp's supply metal inside the top cell
nildar_3v3 and its heating under a pulse are counted here, as notes/bus-resistance.md counts them
for the 1.8 V clamp. The squares are those that layout/draw.tcl draws, and the cuts were counted
with klayout.db in build/layout/nildar_3v3_clamp.gds, and for the top cell's own cuts over the clamp
in build/layout/nildar_3v3.gds, both drawn from the nildar_3v3_clamp and nildar_3v3 sections of
layout/draw.tcl as it stands at commit 9a6d0e8. Sheet resistance, thickness, the resistance of a
cut and the current limits are the kit's. The technology LEF (libs.ref/sky130_fd_sc_hd/techlef/
sky130_fd_sc_hd__nom.tlef) gives met1 and met2 0.125 ohm/sq and 0.35 um, met3 and met4 0.047
ohm/sq and 0.8 um, li 12.8 ohm/sq and 0.1 um, and mcon 9.3, via 4.5, via2 and via3 3.41 ohm a
cut. Magic's sky130A.tech (its extract section) gives licon to n+ diffusion 185 ohm a cut, the
thick-oxide contact included, and the height of each cut (licon 0.61, mcon 0.34, via 0.27, via2
0.42, via3 0.39 um). Magic's thicknesses for the metals are 3 to 6 % larger than the LEF's. The
LEF's thinner figures are used, which reads the heating a little high.

## What is drawn

One row of eight nfet_g5v0d10v5 devices of nf 30, 27.23 um apart, makes 240 fingers of 50/0.5 um.
Within a device the 31 strips are 50 um long and 0.79 um apart, and the even ones (both ends among
them) are sources, so the row has 128 source strips and 120 drain strips. A p+ tap column, 1.0 um
wide, lies midway between neighbouring devices, whose end strips are 3.53 um apart, and keeps every
n+ point within 15 um of a tap. Every strip has li 0.17 um wide with 147 licon and 139 mcon cuts.

- VSS: each source strip has met1 0.58 um wide and a met2 strap 0.92 um wide, with 312 via1 cuts
  in two columns (156 rows) along its length. The strap runs down 0.25 um past the strip's met1
  into the VSS bar: met2 (6.75 um), met3 and met4 (6.35 um), 228 um long, with via2 and via3 over
  the whole bar (8520 cuts each, 15 rows of 568). The p+ ring's lower side lies under it.
- VDD: each drain strip has met1 and met2 0.30 um wide with a stack of 154 via1 and 123 via2 cuts
  along its length to a met3 plate 215.6 um wide over the whole row, which runs into the VDD bar:
  met3 and met4, 6 um wide, 228 um long, with via3 over the whole bar (7952 cuts, 14 rows of 568).
  The n-well ring's upper side is tied to it.
- Top cell: nildar_3v3 (458.77 x 67.5 um) places the clamp at its right end, x = 230.77 to
  458.77 um. Over that span the macro's VSS bar (met3 and met4, y = 0 to 6 um) lies within the
  clamp's own, and the macro's met2 and its via2 and via3 stop at the clamp's left edge. The
  macro's VDD bar (met3 and met4, y = 61.5 to 67.5 um) overlaps the clamp's (58 to 64 um), and
  over the clamp's span the top cell fills met3 and met4 between them into one bar 9.5 um tall,
  with 3976 more via3 cuts (7 rows of 568), 11928 in all.
- Pins: VSS is labelled on met4 over y = 0 to 6 um (the lower 6 um of the bar) and VDD on met4 over
  y = 61.5 to 67.5 um (the upper 6 um of the joined bar), both over the clamp's span only
  (x = -114 to 114 um in the clamp's coordinates). The rest of the macro's bars, over the driver
  and the detector, carry no clamp current and are obstruction in the LEF
  (build/layout/nildar_3v3.lef).
- Since the reverse diode was placed 2.0 um past the clamp's far end (notes/reverse-diode-layout.md),
  nildar_3v3 is 686.57 x 67.5 um and both pins run on to x = 686.57 um, over the diode. The clamp's
  bars and the counts below do not change.

## Counting

Each finger carries I/240. An inner source strip gathers two fingers, the strip at each end of a
device one, and every drain strip two. A strip's met1 and met2 run in parallel and hand their
current from one to the other through the via1 cuts, and a bar's via field passes most of its
current in the rows nearest the straps. The strips were counted as resistor ladders of the drawn
squares and the counted cuts along their length, each mcon cut feeding an equal share. The bars
and the VDD plate were counted as sheets of the drawn squares (0.2 um along the bar, 0.125 um
across it and 0.25 um down the plate), met2 to met4 joined by each via field's counted cuts, with
each source strap and each drain stack feeding the sheet where it is drawn. All of them were solved
numerically outside the project, and a grid twice as coarse moves no figure by more than 4 %. The
ladders give the current of the busiest cut and the resistance from each finger to the pin.

The bus is counted from the pin to the farthest point of the farthest finger. Where the pin is
strapped along its length by the domain's rail (the datasheet's condition), every point of the
pin's met4 is held at the rail's potential, and the farthest finger is the far end of a strip.
Where the rail joins the pin at one end only, the bar itself carries the current along its length
to the far end of the row, and that case is counted apart.

VSS, strapped: one source strip from its far end to the bar is 2.20 ohm (met1 with met2, via1 and
the strap's lead), and its mcon cuts 0.067 ohm. It carries 2I/240, so the far end of the farthest
finger is 18.9 mohm from the bar. The bar, from the straps through via2 and via3 to the met4 pin,
is 2.3 mohm. **VSS: 21.2 mohm.**

VDD, strapped: one drain stack (mcon, then met1 to met3 through via1 and via2) is 0.136 ohm at its
busiest point, 1.1 mohm for the farthest finger. The plate, fed along the row's 49.45 um and then
through the bar's via3 field to the met4 pin, is 6.7 mohm from the row's far edge.
**VDD: 7.8 mohm.**

Joined at the pin's far end only, the bar adds its length to the far end of the row. The VSS bar
(met2, met3 and met4 in parallel, 3.08 mohm/um) carries the whole current over the 6.4 um from the
pin's end to the first strap and then hands it off along the 215 um of straps, which adds
364 mohm. The VDD bar (met3 and met4, 9.5 um each over the clamp, 2.47 mohm/um) carries it 6.2 um
to the plate, the whole current turns out of the plate's 60.6 um height into the bar at the
plate's end, and the plate with the bar's met4 (0.67 mohm/um) hands it off over 215.6 um. The
sheet puts these together at 121 mohm added. Either end of the pin gives the same within 0.3 mohm.

| bus, from the pin to the farthest finger | VDD | VSS | budget each |
|---|---|---|---|
| pin strapped along its length | 7.8 mohm | 21.2 mohm | 50 mohm |
| drop at 1.33 A, strapped | 10.4 mV | 28.2 mV | 66 mV |
| drop at 2.0 A, strapped | 15.6 mV | 42.5 mV | 100 mV |
| pin joined at its far end only | 129 mohm | 385 mohm | 50 mohm |
| mean over the fingers, strapped | 5.8 mohm | 14.9 mohm | |

Both rails meet the budget with the pin strapped along its length, and miss it by 2.6 and 7.7
times when the domain's rail joins the pin at one end only. No bar that fits the macro's 67.5 um
height closes that case: the VSS bar would have to be about 80 um of met2 to met4 to stay within
50 mohm. So the datasheet's condition that each pin be strapped along its length is what holds the
budget, and a LEF pin cannot state it.

Against the margin, strapped: the variant's rail limit is 6.0 V at 1.33 A, and at 2.0 A as a
stretch. The extracted peak rail against which the bus is set is given in the README's results
table. VDD and VSS together from the pins to the farthest finger come to 29.0 mohm, which adds
38.6 mV at 1.33 A and 58.1 mV at 2.0 A. With the contacts below (21.0 mohm) the bus adds 66.5 mV
and 100 mV.

## Pulse heating at 2.0 A for 100 ns

The kit's only current limits are electromigration figures at 90 C in the technology LEF above
(ACCURRENTDENSITY RMS for the metals, 6.1 mA/um for met1 and met2 and 14.9 mA/um for met3 and
met4, and DCCURRENTDENSITY AVERAGE for the cuts, 0.36 mA a cut for mcon, 0.29 for via, 0.48 for
via2 and via3, none for licon). They are not pulse ratings. A 100 ns pulse heats each strip and
cut almost adiabatically, so each is held to dT = J^2 rho t / c_v <= 100 K at 2.0 A, with
t = 100 ns. A metal's rho is its sheet resistance times its thickness (4.4 uohm cm for met1 and
met2, 3.8 for met3 and met4, 128 for li). A cut's rho is its resistance times its area over its
height, which puts the whole of the cut's resistance, interfaces included, into its own volume
and so reads its heating high. The volumetric heat capacity c_v is the density times the specific
heat at 25 C from the CRC Handbook of Chemistry and Physics, section 4 (properties of the
elements): 2.42 J/(cm3 K) for aluminium (2.70 g/cm3, 0.897 J/(g K)), used for the metals, and
2.55 J/(cm3 K) for tungsten (19.3 g/cm3, 0.132 J/(g K)), used for the cuts. No figure is named
here for the li's own material, so aluminium's is used for it. A row's current is its busiest
point from the ladders and sheets above.

| part (worst first) | cross-section | current at 2.0 A | dT | against the kit's limit |
|---|---|---|---|---|
| VSS bar, met4, joined at one end only, at the row's end | 6.35 x 0.8 um | 0.96 A | 56 K | 10.2 x RMS |
| VSS bar, met3, joined at one end only | 6.35 x 0.8 um | 0.80 A | 39 K | 8.5 x RMS |
| VSS bar, met2, joined at one end only | 6.75 x 0.35 um | 0.32 A | 32 K | 7.7 x RMS |
| VDD bar, met3 and met4, joined at one end only | 9.5 x 0.8 um each | 1.0 A each | 27 K | 7.1 x RMS |
| via1 at the bar end of a source strip | 0.15 x 0.15 um, 312 a strip | 0.68 mA | 13 K | 2.3 x DC |
| licon, every strip | 0.17 x 0.17 um, 147 a strip | 0.11 mA | 5.3 K | no limit given |
| source strap's lead into the VSS bar, met2 | 0.92 x 0.35 um | 16.7 mA | 4.8 K | 3.0 x RMS |
| via2, VSS bar | 0.2 x 0.2 um, 8520 | 0.70 mA | 3.9 K | 1.5 x DC |
| li along a strip, licon to mcon | 0.17 x 0.1 um | 0.11 mA | 2.3 K | no limit given |
| VSS bar, met2, strapped (across the bar under one device) | 24.6 x 0.35 um | 0.25 A | 1.5 K | 1.6 x RMS |
| source strip, met1, at the bar end | 0.58 x 0.35 um | 5.7 mA | 1.4 K | 1.6 x RMS |
| via3, VDD bar | 0.2 x 0.2 um, 11928 | 0.35 mA | 1.0 K | 0.72 x DC |
| via3, VSS bar | 0.2 x 0.2 um, 8520 | 0.33 mA | 0.9 K | 0.69 x DC |
| mcon, every strip | 0.17 x 0.17 um, 139 a strip | 0.12 mA | 0.5 K | 0.33 x DC |
| via1, drain strip | 0.15 x 0.15 um, 154 a strip | 0.13 mA | 0.5 K | 0.45 x DC |
| VDD plate, met3, at the row's edge | 215.6 x 0.8 um | 2.0 A | 0.2 K | 0.62 x RMS |
| via2, drain strip | 0.2 x 0.2 um, 123 a strip | 0.15 mA | 0.2 K | 0.32 x DC |
| VSS bar, met3, strapped (across the bar) | 228 x 0.8 um | 0.40 A | 0.0 K | 0.12 x RMS |
| drain strip, met1 and met2 | 0.30 x 0.35 um | 0.24 mA | 0.0 K | 0.13 x RMS |

With the pins strapped every part stays within 100 K. The hottest parts of a strapped clamp are the
via1 cuts where each source strip's met1 hands its share to the strap (13 K) and the licon cuts
(5.3 K). Joined at one end only, the bars stay within 56 K along their length. Within about 2 um of
the join itself, the sheet puts nearly the whole current in the pin's met4 (1.8 A in the VSS bar,
about 200 K, and 1.9 A in the VDD bar, 98 K) and up to about 11 mA a cut in the via3 nearest the
join, far above 100 K. Those figures are set by how the rail meets the pin there, a case the
datasheet's condition already excludes. Held to the kit's figures instead, the strapped clamp would
need its source leads about three times wider and its via1 at the bar end 2.3 times more numerous.
Its source met1, the VSS bar's met2 under each device and the bar's via2 field would each need
about half as much again, and the bars joined at one end only about ten times their width.

## Listed apart: the contacts to the diffusion

147 licon cuts on each strip, 185 ohm each: 1.26 ohm a strip. An inner strip carries two fingers,
so the contacts add 10.5 mohm on the sources and 10.5 mohm on the drains, 27.9 mV at 1.33 A and
42.0 mV at 2.0 A for the two together. They belong to the transistor, not to the bus, and neither
the C-only extraction nor this count carries them into a run. Whether the kit's model already holds
them in its source and drain resistance is not checked here.

## Not counted

The gate straps (met1 0.59 um wide, 216.8 um long, joined at both ends of the row: 46 ohm end to
end each) carry only the gate's charge. The rings carry no clamp current, and nor do the seven p+
columns, although each is strapped into the VSS bar like a source (146 licon, 138 mcon and 312
via1). The drain strips' own met1 and met2 under the plate are not counted as paths in parallel
with it, which reads VDD a little high. The bars' inductance is not extracted (Magic extracts
none). The heating is counted at 25 C resistivity, and aluminium's rises by about 0.4 % a kelvin,
so a part read at 50 K runs about a tenth hotter.
