# The reverse diode's layout and its metal

Each macro has its own reverse diode leaf, nildar_rdiode in nildar and nildar_3v3_rdiode in
nildar_3v3, drawn by the same procedure of layout/draw.tcl with the same parameters. It is the kit's
sky130_fd_pr__diode_pw2nd_05v5: n+ stripes (Magic type ndiode) on VDD, each between two p+ tap
stripes (psubdiff) on VSS, so the p-substrate under the stripes is the anode. Every n+ stripe is its
own device in the extraction. The figures here are from the drawn layout, build/layout/*_rdiode.gds
written by `make layout` from layout/draw.tcl as committed with this note, and from hand counts on
it; nothing here was simulated.

## What is drawn

| item | value |
|---|---|
| n+ stripes | 30, each 50 x 0.6 um, two licon columns (292 cuts) |
| p+ stripes | 31, each 50 x 0.6 um, two licon columns (292 cuts) |
| n+ to p+ spacing | 0.4 um, pitch 2.0 um |
| cell | 62.6 x 64.0 um (4006 um2), VSS bar along the bottom, VDD bar along the top, each 6 um |
| p+ stripe metal | met1 0.9 um (two mcon columns, 276 cuts) and met2 1.2 um, joined by three via1 columns (468 cuts), both into the VSS bar |
| n+ stripe metal | met1 0.6 um (276 mcon), via1 (156) to met2 0.5 um, via2 (125) to a met3 plate over all stripes |
| VSS bar | met1 to met4, 3281 via1, 2015 via2, 2015 via3 |
| VDD bar | met3 and met4, 2015 via3, joined by the plate |

The rules that set it are Magic's sky130A rules: diffusion width at least 0.15 um (diff/tap.1) and
diffusion spacing at least 0.27 um (diff/tap.3), so the 0.4 um spacing is legal and is kept. A
contact is enclosed by 0.04 um of its diffusion at the sides (licon.5a) and stops 0.12 um short of
a stripe's ends, for the tap's 0.12 um (licon.7) and li's 0.08 um past a contact (li.5). Every n+
point lies within 0.7 um of a tap (LU.2 asks 15 um). A p+ stripe's met1 is 0.9 um for three via1
columns, and its met2 strap 1.2 um, which leaves 0.15 um to the n+ neighbours' met2 (met2.2 asks
0.14 um).

In the variant the cell is the same thin-oxide drawing, rated 5.5 V against the rail's 3.63 V. It
has no n-well of its own, so nwell.8 does not bind it. It is placed 2.0 um from the clamp's cell,
which puts its nearest p+ 3.35 um from the clamp's hv n-well and its thick-oxide marker (HVI, which
ends at the well's edge in build/layout/nildar_3v3.gds) and 4.1 um from the clamp's MV n+ ring.

## Placement in the macros

Each diode sits at its clamp's end away from the driver, between the macro's VSS and VDD bars, with
its own bars on the macro's. The VDD and VSS pins now run over the clamp and the diode, which is
where the current of either polarity enters the bars. In nildar the 50 um stripes do not fit the
former 46 um height, so the macro grows to the diode's 64 um. Its VDD bar moves up to 58 to 64 um,
the fill over the clamp grows with it, and the detector's met3 rises to the bar.

| macro | before | after | VDD and VSS pins, x |
|---|---|---|---|
| nildar | 348.83 x 46.0 um | 411.43 x 64.0 um | 190.83 to 411.43 um |
| nildar_3v3 | 458.77 x 67.5 um | 523.37 x 67.5 um | 230.77 to 523.37 um |

The taller nildar adds about 18 um of met3 and met4 fill, 158 um wide, between the clamp's VDD bar
and the pin, which by hand adds about 2.7 mohm to the clamp's VDD bus (notes/bus-resistance.md
recounts it at about 8.3 mohm, so about 11 mohm, within its 50 mohm).

## Extraction

`signoff extract signoff/nildar_core.toml nildar_rdiode` (and the same for nildar_3v3_rdiode in
nildar_3v3_core.toml) gives 30 lines of the form

    X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=101.2 area=30

X0 to X29, one a stripe, and one wiring capacitance, 1.06 pF from VDD to VSS. A schematic line for a stripe is therefore
`XD1 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=101.2`, area in um2 and perimeter in um.
signoff's LVS merges the 30 parallel devices and compares their total, area 900.

## Metal under the reverse pulse

The counting follows notes/bus-resistance.md: the kit's sheet resistances, cut resistances and
thicknesses from the technology LEF, licon from Magic's tech file, and the pulse rule
dT = J^2 rho t / c_v <= 100 K at 2.0 A for 100 ns with the same rho and c_v. Each n+ stripe carries
I/30, fed evenly along its length, and each inner p+ stripe gathers the same from its two
neighbours' halves. One stripe's column of the cell (2.0 um of the bars and the plate) was counted as
a ladder of the drawn layers along the stripe, 0.02 um a step, joined by the counted cuts, with the
met4 pin held at the rail (the pin strapped along its length), and solved numerically outside the
project. A step of 0.01 um gives the same figures within 0.1 %.

| bus, pin to the stripe | VDD | VSS |
|---|---|---|
| farthest point | 22.4 mohm | 57.5 mohm |
| mean over the stripe | 17.3 mohm | 41.2 mohm |
| drop at 1.33 A, farthest point | 30 mV | 76 mV |

The VSS side is the larger because each p+ strap carries a thirtieth of the pulse down 50 um of
met1 and met2, where the VDD side hands it to the met3 plate all along the stripe. In nildar_3v3 the
pin lies on the upper 2.5 um of the diode's VDD bar and the fill above it, which moves VDD by
0.1 mohm.

| part, at 2.0 A (worst first) | cross-section | current | dT | against the kit's limit |
|---|---|---|---|---|
| via2, VSS bar, row nearest the straps | 0.2 x 0.2 um | 1.89 mA | 28 K | 3.9 x DC |
| via2, n+ stack, at the stripe's end near the bar | 0.2 x 0.2 um, 125 a stripe | 1.80 mA | 26 K | 3.7 x DC |
| via3, VDD bar, row nearest the plate | 0.2 x 0.2 um | 1.73 mA | 26 K | 3.6 x DC |
| licon, every stripe | 0.17 x 0.17 um, 292 a stripe | 0.23 mA | 22 K | no limit given |
| via1, n+ stack, at the stripe's end | 0.15 x 0.15 um, 156 a stripe | 0.75 mA | 17 K | 2.6 x DC |
| p+ strap, met2, at the bar | 1.2 x 0.35 um | 38.7 mA | 15 K | 5.3 x RMS |
| p+ strap, met1, at the bar | 0.9 x 0.35 um | 28.2 mA | 15 K | 5.1 x RMS |
| via3, VSS bar | 0.2 x 0.2 um | 1.13 mA | 11 K | 2.3 x DC |
| VSS bar, met2 | 2.0 x 0.35 um a stripe | 39.1 mA | 5.6 K | 3.2 x RMS |
| VSS bar, met1 | 2.0 x 0.35 um a stripe | 28.0 mA | 2.9 K | 2.3 x RMS |
| via1, p+ strap and VSS bar | 0.15 x 0.15 um | 0.30 mA | 2.6 K | 1.0 x DC |
| VDD plate, met3, at the VDD bar | 62.6 x 0.8 um | 2.0 A | 2.5 K | 2.1 x RMS |
| mcon, every stripe | 0.17 x 0.17 um, 276 a stripe | 0.24 mA | 2.2 K | 0.67 x DC |
| n+ stripe, met1 and met2 | 0.6 and 0.5 x 0.35 um | 4.5 and 4.0 mA | 0.9 K | 1.3 x RMS |

Every part stays within 30 K, a third of the rule. Held to the kit's DC and RMS figures instead, the
p+ straps would need about five times their width and the via2 and via3 fields about four times
their cuts.

## Listed apart: the contacts to the diffusion

292 licon cuts a stripe at 185 ohm each make 0.63 ohm a stripe, 21 mohm for the n+ side and 21 mohm
for the p+ side, 56 mV at 1.33 A for the two. They belong to the diode, not the bus, and the
extraction does not carry them. Whether the kit's diode model holds them in its series resistance
is not checked here.

## Not counted

The stripes are fed evenly along their length. The p-well between the stripes, the diode's own
series path, is the diode's sizing and is not counted here. A pin joined at one end only is not
counted for the diode. The bars' inductance is not extracted.
