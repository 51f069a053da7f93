# The reverse diode's layout and its metal

Each macro has its own reverse diode leaf, nildar_rdiode in nildar and nildar_3v3_rdiode in
nildar_3v3, drawn by the same procedure of layout/draw.tcl. It is the kit's
sky130_fd_pr__diode_pw2nd_05v5: n+ stripes (Magic type ndiode) on VDD, each between two p+ tap
stripes (psubdiff) on VSS, so the p-substrate under the stripes is the anode. Every n+ stripe is its
own device in the extraction. The figures here are from the drawn layout, build/layout/*_rdiode.gds
written by `make layout` from layout/draw.tcl as committed with this note, and from hand counts on
it; nothing here was simulated.

## What is drawn

The diode's size is 6200 um of n+ stripe 0.6 um wide, 0.3 um from p+ stripes 0.6 um wide, with a
p+ stripe outside each outer n+ stripe. Only the product of the stripe count and the length sets the
diode, so each macro takes the longest stripe that its height allows.

| item | nildar_rdiode | nildar_3v3_rdiode |
|---|---|---|
| n+ stripes | 200 of 31 x 0.6 um | 124 of 50 x 0.6 um |
| p+ stripes | 201, 0.6 um wide | 125, 0.6 um wide |
| pitch (n+ to n+) | 1.8 um | 1.8 um |
| licon a stripe, two columns | 180 | 292 |
| cell | 362.6 x 45.0 um (16317 um2) | 225.8 x 64.0 um (14451 um2) |
| VSS bar cuts (via1, via2, via3) | 19227, 11765, 11765 | 11951, 7319, 7319 |
| VDD bar cuts (via3) | 11765 | 7319 |

Every stripe runs along y. A p+ stripe has met1 0.9 um wide (two mcon columns, three via1 columns)
and a met2 strap 1.1 um wide, both running down into the VSS bar (met1 to met4, 6 um). An n+
stripe has met1 0.6 um wide (two mcon columns), one via1 column to met2 0.4 um wide and one via2
column to a met3 plate over all stripes, which runs up into the VDD bar (met3 and met4, 6 um).

The rules that set it are Magic's sky130A rules: diffusion width at least 0.15 um (diff/tap.1) and
diffusion spacing at least 0.27 um (diff/tap.3), so the 0.3 um spacing is legal and is kept. A
contact is enclosed by 0.04 um of its diffusion at the sides (licon.5a) and stops 0.12 um short of
a stripe's ends, for the tap's 0.12 um (licon.7) and li's 0.08 um past a contact (li.5). Every n+
point lies within 0.6 um of a tap (LU.2 asks 15 um). With n+ and p+ centres 0.9 um apart, the
metal widths leave 0.15 um between neighbours on met1 and on met2 (met1.2 and met2.2 ask 0.14 um).

In the variant the cell is the same thin-oxide drawing, rated 5.5 V against the rail's 3.63 V. It
has no n-well of its own, so nwell.8 does not bind it. It is placed 2.0 um from the clamp's cell,
which puts its nearest p+ 3.35 um from the clamp's hv n-well and its thick-oxide marker (HVI, which
ends at the well's edge in build/layout/nildar_3v3.gds) and 4.1 um from the clamp's MV n+ ring.

## Placement in the macros

Each diode sits at its clamp's end away from the driver, between the macro's VSS and VDD bars, with
its own bars on the macro's. The VDD and VSS pins now run over the clamp and the diode, which is
where the current of either polarity enters the bars. Both macros keep their height and grow in
length by about the diode's.

| macro | before | after | VDD and VSS pins, x |
|---|---|---|---|
| nildar | 348.83 x 46.0 um | 711.43 x 46.0 um | 190.83 to 711.43 um |
| nildar_3v3 | 458.77 x 67.5 um | 686.57 x 67.5 um | 230.77 to 686.57 um |

In nildar the diode's VDD bar (39 to 45 um) lies 1 um below the macro's (40 to 46 um), and the two
overlap on met3 and met4.

## Extraction

`signoff extract signoff/nildar_core.toml nildar_rdiode` gives 200 lines of the form

    X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=63.2 area=18.6

and `signoff extract signoff/nildar_3v3_core.toml nildar_3v3_rdiode` gives 124 of the form

    X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=101.2 area=30

one a stripe, with area in um2 and perimeter in um. Each cell also gets one wiring capacitance from
VDD to VSS, 4.71 pF and 4.66 pF. signoff's LVS merges the parallel devices and compares their total
area (3720 um2 in each macro).

## Simulating the drawn diode

Magic writes the diode's area in um2, the unit of the kit's saturation currents and capacitances,
but the kit's subcircuit sets its series resistance as rs_int = 981e-12, which is 981 ohm um2 only
for an area in m2. Read in um2 it leaves about 5e-11 ohm a stripe, and the transient stops. In hand
runs of the deck that `signoff sim signoff/nildar_core.toml tlp --corner tt` writes (its
cells.spice edited, ngspice with one thread), the extracted 200 stripes stopped with "timestep too
small" at 1.26 ns at the bond wire's node, and so did 150 stripes, the 200 as one instance with
m = 200 (at 198 ns), and the variant's 124 stripes of 30 um2 in the signoff run itself. 30 stripes of
30 um2, 100 of 18.6 um2 and 30 of 124 um2 ran through. With rs_int = 981 on each of the 200 the deck
ran through in 5 s.

So `make merged` writes each diode cell, and each macro whole, as signoff extracts it with
rs_int = 981 added to every kit diode line (build/merged/), and the core and macro configurations
simulate those through signoff's `extracted` key. LVS stays on signoff's own extraction. With them,
`signoff sim CONFIG tlp --corner tt` reads the peak rail at 1.33 A as 2.445 V in nildar_core and
nildar_macro and 3.942 V and 3.943 V in nildar_3v3_core and nildar_3v3_macro, and at ss_cold and
ff_hot 2.493 V and 2.382 V in nildar_core and 4.046 V and 3.887 V in nildar_3v3_core (extracted,
not a sign-off run).

## Metal under the reverse pulse

The counting follows notes/bus-resistance.md: the kit's sheet resistances, cut resistances and
thicknesses from the technology LEF, licon from Magic's tech file, and the pulse rule
dT = J^2 rho t / c_v <= 100 K at 2.0 A for 100 ns with the same rho and c_v. Each n+ stripe carries
I/N, fed evenly along its length, and each inner p+ stripe gathers the same from its two
neighbours' halves. One stripe's column of the cell (1.8 um of the bars and the plate) was counted
as a ladder of the drawn layers along the stripe, 0.02 um a step, joined by the counted cuts, with
the met4 pin held at the rail (the pin strapped along its length), and solved numerically outside
the project. A step of 0.01 um gives the same figures.

| bus, pin to the stripe | nildar VDD | nildar VSS | nildar_3v3 VDD | nildar_3v3 VSS |
|---|---|---|---|---|
| farthest point | 2.8 mohm | 6.1 mohm | 6.0 mohm | 14.7 mohm |
| mean over the stripe | 2.3 mohm | 4.5 mohm | 4.6 mohm | 10.5 mohm |
| drop at 1.33 A, farthest point | 3.8 mV | 8.2 mV | 8.0 mV | 19.5 mV |

The VSS side is the larger because each p+ strap carries its share the whole length of the stripe
on met1 and met2, where the VDD side hands it to the met3 plate all along the stripe.

| part, at 2.0 A, nildar_3v3_rdiode (worst first) | cross-section | current | dT | against the kit's limit |
|---|---|---|---|---|
| via2, VSS bar, row nearest the straps | 0.2 x 0.2 um | 0.50 mA | 2.0 K | 1.0 x DC |
| via2, n+ stack, at the stripe's end near the bar | 0.2 x 0.2 um, 125 a stripe | 0.45 mA | 1.6 K | 0.94 x DC |
| licon, every stripe | 0.17 x 0.17 um, 292 a stripe | 0.055 mA | 1.3 K | no limit given |
| via1, n+ stack, at the stripe's end | 0.15 x 0.15 um, 156 a stripe | 0.20 mA | 1.2 K | 0.70 x DC |
| via3, VDD bar | 0.2 x 0.2 um | 0.37 mA | 1.1 K | 0.76 x DC |
| p+ strap, met2, at the bar | 1.1 x 0.35 um | 9.1 mA | 1.0 K | 1.4 x RMS |
| p+ strap, met1, at the bar | 0.9 x 0.35 um | 7.0 mA | 0.9 K | 1.3 x RMS |
| via3, VSS bar | 0.2 x 0.2 um | 0.30 mA | 0.8 K | 0.63 x DC |
| VSS bar, met2 | 1.8 x 0.35 um a stripe | 9.2 mA | 0.4 K | 0.84 x RMS |
| VDD plate, met3, at the VDD bar | 225.8 x 0.8 um | 2.0 A | 0.2 K | 0.59 x RMS |
| mcon, every stripe | 0.17 x 0.17 um, 276 a stripe | 0.058 mA | 0.1 K | 0.16 x DC |
| n+ stripe, met1 and met2 | 0.6 and 0.4 x 0.35 um | 1.2 and 0.9 mA | 0.1 K | 0.35 x RMS |

nildar_rdiode carries 10 mA a stripe against the variant's 16 mA, on stripes of 31 um, and its
hottest parts are the licon cuts (1.3 K, 0.056 mA), the via2 cuts (0.8 K, 0.32 mA, 0.67 x DC) and
the p+ straps (0.4 K, 5.6 mA on met2, 0.83 x RMS). Every part of both cells stays within 2 K. With
this many stripes the diode's metal nearly meets the kit's DC and RMS figures as well: only the
variant's p+ straps (1.4 x RMS) and its VSS bar's via2 row (1.0 x DC) reach them.

## Listed apart: the contacts to the diffusion

A stripe's licon cuts at 185 ohm each make 1.03 ohm a stripe in nildar_rdiode (180 cuts) and
0.63 ohm in nildar_3v3_rdiode (292 cuts). Over the stripes that is 5.1 mohm and 5.1 mohm on each
side, about 14 mV at 1.33 A for the n+ and p+ sides together. They belong to the diode, not the
bus, and the extraction does not carry them. Whether the kit's diode model holds them in its series
resistance is not checked here.

## Not counted

The stripes are fed evenly along their length. The p-well between the stripes, the diode's own
series path, is the diode's sizing and is not counted here. A pin joined at one end only is not
counted for the diode. The bars' inductance is not extracted.
