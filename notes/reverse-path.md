# Reverse path: the clamp's junctions starve on silicon

A discharge of the other polarity drives VSS above VDD on the unpowered macro. benches/reverse.sp
drives a 100 ns TLP pulse of 1.33 A (10 ns rise, 50 ohm) into the pins at code 4, through the
bench fixture, and the reverse_rail row holds the reversed rail, v(vss_die) - v(vdd_die), to at
most 1.5 V. nildar/reverse.py splits the plateau's current (77 to 97 ns) between the clamp's
channel, the clamp's drain junctions, the driver and the detector.

## The row and the split

From `signoff sim signoff/nildar.toml reverse --corner C` on the working tree after commit a4b3c9c,
with the detector, the driver and the clamp all extracted (C only):

| corner | reversed rail | plateau current | clamp junctions | clamp channel | driver | detector | GATE above VDD at 90 ns |
|---|---|---|---|---|---|---|---|
| tt | 1.064 V | 1.335 A | 1.304 A (97.7 %) | 1.1 mA (0.08 %) | 29 mA (2.2 %) | 5 uA | 0.27 V |
| ss_cold_rlow | 1.135 V | 1.334 A | 1.304 A (97.7 %) | 0.4 mA (0.03 %) | 30 mA (2.2 %) | 7 uA | 0.27 V |
| ff_hot | 0.974 V | 1.336 A | 1.305 A (97.6 %) | 2.1 mA (0.16 %) | 30 mA (2.2 %) | 4 uA | 0.25 V |

The row is met at every corner run, but almost all of its current is in the clamp's drain
junctions. The channel barely conducts because GATE does not sit at VSS. In reverse the follower
M_f has its VDD terminal as its source and its body forward-biased from VSS, while its gate, TRIG,
stands about 0.5 V above VDD (the chain pulls TRIG towards VSS with the detector's time
constant). So M_f drains GATE towards VDD far faster than R_pd lifts it, and GATE settles where
the forward-biased junctions of its own diffusions balance M_f, about 0.8 V below VSS. The
clamp's gate is then only 0.27 V above its source, below threshold. The driver's 2.2 % is mostly
the junctions of M_f's drains.

## The junctions' series path

The kit's junction models carry no substrate or well resistance, so the extracted figure leaves
out the p-well between the taps and the drains. The clamp's only tap is its p+ ring. In
build/layout/nildar_clamp.gds (layout/draw.tcl) the ring's inner edge lies at y = +-11.5 um and
x = +-74.2 um, and the 150 drain strips fill |y| <= 10 um over 144 um of x. The holes that the
forward-biased drains take in must come from the ring's two long sides, across up to 10 um of
fingers and the 1.5 um between the diffusion and the ring. The short sides add a path of about
2.9 kohm in parallel, which is left out.

The p-well's sheet resistance is 4.4 kohm/sq, from Magic's sky130A.tech (extract section,
`resist (pwell,isosub)/well 4400000`, in mohm/sq, the same in every corner variant because the
file has no corner values for the substrate). The kit's ngspice models give 3.8 kohm/sq for the
isolated p-well resistor (sw_pw_rs in libs.tech/combined/continuous/parameters_res_nom.spice),
which is used as the lower figure. With R_s the sheet resistance, W = 144 um, a = 10 um of fingers
and g = 1.5 um of gap on each side, the path for current taken in evenly over the drains is

    R_well = R_s (a/3 + g) / (2 W)

74 ohm at 4.4 kohm/sq (64 ohm at 3.8), of which the gap alone is R_s g / (2 W) = 23 ohm. At the
run's 1.30 A of junction current the gap alone would drop 30 V, so the drawn ring cannot feed the
junctions that the row relies on.

## Estimated silicon figure

A lumped resistor between the clamp's bodies and VSS stands for that path in hand runs of the same
extracted netlists (signoff's run decks of the three corners with the clamp's body terminals
taken to VSS through R_well, run outside signoff). With the junctions starved, the rail rises
until the clamp's channel conducts: GATE is lifted to about 1.0 V above VDD, the channel takes
about 1.0 A, and the driver's own junctions take 0.27 A (20 %), which is current that the
domain's own junctions would share on a real die.

| corner | reversed rail, the row (extracted) | estimated with R_well = 23 ohm | limit |
|---|---|---|---|
| tt | 1.064 V | 2.17 V | 1.5 V |
| ss_cold_rlow | 1.135 V | 2.22 V | 1.5 V |
| ff_hot | 0.974 V | 2.05 V | 1.5 V |

R_well = 74 ohm reads the same 2.17 V at tt, because the channel then carries the current. The
estimate passes 1.5 V at every corner run, so the reverse path is a design failure. The
estimate leaves out the lateral npn that each drain forms with the neighbouring VSS diffusion
across the 0.18 um gate, which would carry part of the junction current with a smaller hole
current in the well. The kit models no such device, so it is not counted on.

## Fix

More taps do not bring the junction path under 1.5 V in this finger geometry. With a p+ tap
butted beside every source strip, each drain's edge lies 0.48 um (a gate and a source) from a tap
on each side. Counting 0.53 um with the spread under the drain, that leaves R_s x 0.53 um /
(2 x 20 um) = 58 ohm a drain and 0.39 ohm for the 150 drains, which adds 0.51 V: 1.57 V at tt and
1.64 V at ss_cold_rlow (1.50 V and 1.58 V at 3.8 kohm/sq), for a row about half as long again.
Butted p+ segments over half of every source strip leave 0.56 ohm.

The channel can carry the pulse if GATE is held at VSS while VSS stands above VDD. In the same
hand runs with the clamp's gate tied to VSS and the bodies behind R_well (23 or 74 ohm), the rail
is 1.13 V to 1.14 V at tt, with 96 % of the current in the channel. So the fix is in the driver:
stop M_f from draining GATE to VDD in reverse (or give GATE a path to VSS that wins against it),
and check it with the well path in place as above. The other fix is a separate reverse diode beside the
clamp, p+ stripes on VSS between n+ stripes on VDD. Its own series path through the same well
must stay near 0.3 ohm, which needs about 2900 um of n+ stripe facing p+ on both sides at 0.4 um,
roughly 4000 um2 of diode. The reverse_rail row stays as it is, and the figure on silicon is this
note's estimate until a fix is in place.

## With the reverse diode

Both macros now carry a reverse diode leaf (nildar_rdiode, nildar_3v3_rdiode: 20 n+ stripes of
310 x 0.6 um between p+ stripes at 0.3 um, notes/reverse-diode.md, which gives its size and the
hand runs). The kit's series resistance of the diode (981 ohm um2) made the first estimate's
4000 um2 too small. The row is from `signoff sim signoff/CONFIG.toml reverse --corner C`, the
detector, driver and clamp extracted and the diode from its schematic. The estimate is a hand run of
the same decks with the clamp's bodies behind R_well = 23 ohm and the diode's anodes behind its own
well spreading (0.142 ohm at 4.4 kohm/sq, 0.123 ohm at 3.8), the kit's rs in and its knee out.

| macro | corner | reversed rail, the row | estimated, 4.4 kohm/sq | estimated, 3.8 kohm/sq | limit |
|---|---|---|---|---|---|
| nildar | tt | 0.978 V | 1.338 V | 1.318 V | 1.5 V |
| nildar | ss_cold_rlow | 1.053 V | 1.407 V | 1.387 V | 1.5 V |
| nildar | ff_hot | 0.872 V | 1.221 V | 1.201 V | 1.5 V |
| nildar_3v3 | tt | 0.911 V | 1.268 V | 1.253 V | 1.5 V |
| nildar_3v3 | ss_cold_rlow | 0.998 V | 1.341 V | 1.325 V | 1.5 V |
| nildar_3v3 | ff_hot | 0.792 V | 1.149 V | 1.133 V | 1.5 V |

The diode then carries 1.21 to 1.23 A of nildar's pulse and 1.05 to 1.07 A of the variant's. The
estimate rests on the schematic diode: the drawn cells are not extracted in these runs.
