# The clamp's metal: bus resistance and pulse heating

The extraction is C only, so the resistance of the clamp's supply metal and its heating under a
pulse are counted here, from the squares that layout/draw.tcl draws and the cuts in
build/layout/nildar_clamp.gds (counted with klayout.db, drawn from the clamp section of layout/draw.tcl
as it stands at commit a4b3c9c). Sheet resistance, thickness, the resistance of a cut and the
current limits are the kit's. The technology LEF (libs.ref/sky130_fd_sc_hd/techlef/
sky130_fd_sc_hd__nom.tlef) gives met1 and met2 0.125 ohm/sq and 0.35 um, met3 and met4 0.047
ohm/sq and 0.8 um, li 12.8 ohm/sq and 0.1 um, and mcon 9.3, via 4.5, via2 and via3 3.41 ohm a
cut. Magic's sky130A.tech (its extract section) gives licon to n+ diffusion 185 ohm a cut and the
height of each cut (licon 0.61, mcon 0.34, via 0.27, via2 0.42, via3 0.39 um). Magic's
thicknesses for the metals are 3 to 6 % larger than the LEF's. The LEF's thinner figures are
used, which reads the heating a little high.

## What is drawn

One row of 300 fingers, 20/0.18 um, 0.48 um apart: 301 strips, each 20 um long, with met1
0.26 um (sources) or 0.28 um (drains) wide on li 0.17 um wide. The 151 even strips (both ends
among them) are sources, the 150 odd ones drains. Every strip has 58 licon and 55 mcon cuts.

- VSS: each source strip has 62 via1 cuts along its length to a met2 strap 0.38 um wide, which
  runs down 0.25 um past the strip's met1 into the VSS bar: met2 (6.75 um), met3 and met4
  (6.35 um), 158 um long, with via2 and via3 over the whole bar (5895 cuts each, 15 rows of 393).
  The p+ ring's lower side lies under it.
- VDD: each drain strip has a stack of 60 via1 and 48 via2 cuts along its length to a met3 plate
  145.2 um wide over the whole row, which runs into the VDD bar: met3 and met4, 6 um wide, 158 um
  long, with via3 over the whole bar (5502 cuts, 14 rows of 393). The n-well ring's upper side is
  tied to it.
- Pins: in the top cell, VDD and VSS are labelled on the bars' met4 over their whole length
  (x = -79 to 79 um in the clamp's coordinates). The rest of the macro's bars, over the driver
  and the detector, carry no clamp current and are obstruction in the LEF.

## Counting

Each finger carries I/300. An inner source strip gathers two fingers, an end one one, and every
drain strip two. A strip's met1 and met2 run in parallel and hand their current from one to the
other through the via1 cuts, and a bar's via field passes most of its current in the rows nearest
the straps. Both were counted as resistor ladders of the drawn squares and the counted cuts,
solved numerically outside the project. The ladders give the current of the busiest cut and the
resistance from each finger to the pin.

The bus is counted from the pin to the farthest point of the farthest finger. Where the pin is
strapped along its length by the domain's rail (the datasheet's condition), every point of the
pin feeds the bar, and the farthest finger is the far end of a strip. Where the rail joins the
pin at one end only, the bar itself carries the current along its length to the far end of the
row, and that case is counted apart.

VSS, strapped: one source strip from its far end to the bar is 2.27 ohm (met1 with met2, via1
and the strap's lead), and its mcon cuts 0.17 ohm. It carries 2I/300, so the far end of the
farthest finger is 16.2 mohm from the bar. The bar, from the straps through via2 and via3 to the
met4 pin, is 1.55 mohm. **VSS: 17.8 mohm.**

VDD, strapped: one drain stack (mcon, then met1 to met3 through via1 and via2) is 0.34 ohm at
its busiest point, 2.3 mohm for the farthest finger. The plate, fed along the row's 19.45 um and
then through the bar's via3 field to the met4 pin, is 4.7 mohm from the row's far edge.
**VDD: 6.9 mohm.**

Joined at the pin's far end only, the bar adds its length to the far end of the row. The VSS bar
(met2, met3 and met4 in parallel, 3.08 mohm/um) carries the whole current over the 7 um from the
pin's end to the first strap and then hands it off evenly along 144 um, which adds 244 mohm. The
VDD bar (met3 and met4, 3.92 mohm/um) carries it 6.4 um to the plate, and the plate with the
bar's met4 (1.42 mohm/um) hands it off over 143 um, which adds 128 mohm.

| bus, from the pin to the farthest finger | VDD | VSS | budget each |
|---|---|---|---|
| pin strapped along its length | 6.9 mohm | 17.8 mohm | 50 mohm |
| drop at 1.33 A, strapped | 9.2 mV | 23.7 mV | 66 mV |
| drop at 2.0 A, strapped | 13.8 mV | 35.6 mV | 100 mV |
| pin joined at its far end only | 135 mohm | 261 mohm | 50 mohm |
| mean over the fingers, strapped | 5.7 mohm | 13.6 mohm | |

Both rails meet the budget with the pin strapped along its length, and miss it by 2.7 and 5.2
times when the domain's rail joins the pin at one end only. No bar that fits the clamp's 35 um
height closes that case: the VSS bar would have to be about 50 um of met2 to met4 to stay within
50 mohm. So the datasheet's condition that each pin be strapped along its length is what holds
the budget, and a LEF pin cannot state it.

Against the margin, strapped: the worst extracted peak rail (CI's `signoff run
signoff/nildar.toml` of commit dccf24f, driver and clamp extracted, C only) is 2.703 V at 1.33 A
and 2.957 V at 2.0 A (ss_cold_rlow), 1.297 V and 1.043 V under the 4.0 V limit. The bus, VDD and
VSS together from the pins to the farthest finger, adds 32.9 mV and 49.4 mV, 2.5 % and 4.7 % of
that margin. With the contacts below (42.5 mohm) it adds 89 mV and 134 mV, under 13 % of the
margin.

## Recount with the variant's sheets

The variant's count (notes/bus-resistance-3v3.md) solves the bars and the plate as two-dimensional
sheets of the drawn squares. The same solver on build/layout/nildar_clamp.gds reproduces the strip,
cut and drain figures above, but reads the VSS bar at 2.9 to 3.1 mohm, not 1.55 mohm (a
one-dimensional check of the bar gives 3.0 mohm), because the current must cross the via2 rows from
the met2 edge where the straps enter. That puts VSS, strapped, at about 19.3 mohm, and joined at
one end only at about 274 mohm (VDD about 161 mohm). The top cell also widens the VDD bar over the
clamp: the pin lies on the macro's bar at y = 40 to 46 um, above the clamp's own bar at 28 to 34 um,
joined by met3 and met4 filled between them. A rough recount with that geometry puts VDD, strapped,
at about 8.3 mohm. Both stay within the 50 mohm budget, and the tables above keep the first count.

Since the reverse diode was placed at the clamp's far end (notes/reverse-diode-layout.md), nildar is
711.43 x 46 um and both pins run on to x = 711.43 um, over the diode. The clamp's bars and the counts
here do not change.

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
point from the ladders above.

| part (worst first) | cross-section | current at 2.0 A | dT | against the kit's limit |
|---|---|---|---|---|
| VDD bar, met3 and met4, joined at one end only | 6 x 0.8 um each | 1.0 A each | 67 K | 11.2 x RMS |
| via1 at the bar end of a source strip | 0.15 x 0.15 um, 62 a strip | 1.28 mA | 48 K | 4.4 x DC |
| VSS bar, met3 and met4, joined at one end only | 6.35 x 0.8 um each | 0.83 A each | 42 K | 8.8 x RMS |
| VSS bar, met2, joined at one end only | 6.75 x 0.35 um | 0.33 A | 36 K | 8.1 x RMS |
| licon, every strip | 0.17 x 0.17 um, 58 a strip | 0.23 mA | 22 K | no limit given |
| source strap's lead into the VSS bar, met2 | 0.38 x 0.35 um | 13.3 mA | 18 K | 5.8 x RMS |
| li along a strip, licon to mcon | 0.17 x 0.1 um | 0.23 mA | 10 K | no limit given |
| via2, VSS bar | 0.2 x 0.2 um, 5895 | 0.88 mA | 6.1 K | 1.8 x DC |
| source strip, met1, at the bar end | 0.26 x 0.35 um | 4.3 mA | 4.0 K | 2.7 x RMS |
| via3, VDD bar | 0.2 x 0.2 um, 5502 | 0.63 mA | 3.4 K | 1.3 x DC |
| VSS bar, met2, strapped (across the bar) | 144 x 0.35 um | 2.0 A | 2.8 K | 2.3 x RMS |
| mcon, every strip | 0.17 x 0.17 um, 55 a strip | 0.25 mA | 2.3 K | 0.69 x DC |
| via1, drain strip | 0.15 x 0.15 um, 60 a strip | 0.26 mA | 2.0 K | 0.90 x DC |
| via3, VSS bar | 0.2 x 0.2 um, 5895 | 0.42 mA | 1.5 K | 0.88 x DC |
| via2, drain strip | 0.2 x 0.2 um, 48 a strip | 0.30 mA | 0.7 K | 0.63 x DC |
| VDD plate, met3, at the row's edge | 145.2 x 0.8 um | 2.0 A | 0.5 K | 0.92 x RMS |
| VSS bar, met3, strapped (across the bar) | 144 x 0.8 um | 2.0 A | 0.5 K | 0.93 x RMS |
| drain strip, met1 and met2 | 0.28 x 0.35 um | 0.49 mA | 0.0 K | 0.28 x RMS |

Every part stays within 100 K, the bars joined at one end only included. The hottest parts of a
strapped clamp are the via1 cuts where each source strip's met1 hands its share to the strap
(48 K) and the licon cuts (22 K). Held to the kit's figures instead, the strapped clamp would
need its source leads about six times wider and its via1 at the bar end four times more
numerous, and the bars joined at one end only about eleven times wider.

## Listed apart: the contacts to the diffusion

58 licon cuts on each strip, 185 ohm each: 3.19 ohm a strip, 21.2 mohm on the sources and
21.3 mohm on the drains, 57 mV at 1.33 A for the two together. They belong to the transistor, not
to the bus, and neither the C-only extraction nor this count carries them into a run. Whether the
kit's model already holds them in its source and drain resistance is not checked here.

## Not counted

The gate straps (met1 0.59 um wide, 146 um long, joined at both ends of the row: 31 ohm end to
end each) carry only the gate's charge. The rings carry no clamp current. The bars' inductance is
not extracted (Magic extracts none). The heating is counted at 25 C resistivity, and aluminium's
rises by about 0.4 % a kelvin, so a part read at 50 K runs about a tenth hotter.
