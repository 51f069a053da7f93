# nildar_3v3_rc_detector: sizing and hand runs

The 3.3 V detector keeps the trim of nildar_rc_detector: 17 equal res_high_po units, 10 fixed, then
segments of 4, 2 and 1 units across S2, S1 and S0, so R(code) = (17 - code) Ru and tau(4) =
13 Ru C_trig. As built, Ru is 0.69 x 5.55 um (3140 ohm at tt, 27 C), C_rc is two pfet_g5v0d10v5
gates of 195.2/6 um (3.36 pF each at 3 V), and S2 to S0 are nfet_g5v0d10v5 56/0.5 um. The first
cut had half the capacitance and twice the resistance (Ru 0.69 x 12.15 um, 6248 ohm, and two gates
of 97.6/6 um) with switches of 24/0.5 um. Its tester fit missed its 2 % on one mismatch draw, so the
detector's charge was doubled at the same tau (notes/trim-fit-3v3.md). Figures below name the cut
they come from.

Every figure is from a schematic hand run of the detector alone (the netlist that `make
build/netlist/nildar_3v3_rc_detector.spice` writes), with the kit's own .lib sections or, where res and cap
are set apart from the process, its files composed as nildar/crossings.py composes them, ngspice 45
with the kit's spinit settings (benches/.spiceinit), one thread. The decks are not committed. No
layout exists.

## C_rc, an accumulation-mode gate capacitor

No kit document on this machine rates cap_mim_m3_1 for a 3.3 V rail and its ESD transient, so C_rc
is the gate of a pfet_g5v0d10v5. An ESD event starts unpowered with 0 V across C_rc, and TRIG then
decays while VDD stays up, so the capacitor must hold its value from 0 V to 3.6 V with VDD at or
above TRIG. The gate is placed on VDD and the source, drain and n-well on TRIG. VDD above TRIG then
accumulates the well under the gate and the pfet's channel stays off. The kit has no thick-oxide
varactor model (only the 1.8 V cap_var_lvt and cap_var_hvt), and no model of the n-well to
substrate junction.

C(V) of one first-cut instance (97.6/6 um in 4 fingers, 585.6 um2), small-signal at 1 MHz, from
cv_tt.sp, cv_ss.sp and cv_ff.sp (gate at V, well, source and drain at 0 V). A built instance is
twice that gate area:

| V(VDD) - V(TRIG) (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 1.0 | 2.0 | 3.0 to 3.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (fF) | 772 | 878 | 1039 | 1270 | 1488 | 1578 | 1602 | 1623 | 1662 | 1677 |
| ss (fF) | 806 | 931 | 1123 | 1378 | 1546 | 1594 | 1607 | 1623 | 1662 | 1676 |
| ff (fF) | 743 | 835 | 970 | 1170 | 1406 | 1548 | 1594 | 1623 | 1662 | 1679 |

The well is in depletion below about 0.5 V (46 % of the full value at 0 V) and accumulated above
it. That is 2.86 fF/um2 at 3 V, against 2.0 fF/um2 for the MIM. The process corners move only the
low-bias part, because the model's oxide thickness does not follow the corner.

Two other connections were tried in the same decks (cv.sp, W = 20 um, L = 10 um). An nfet in
inversion (gate on VDD, channel on TRIG) holds 5.5 % of its value at 0 V. A pfet in inversion (gate
on TRIG, well on VDD) holds 44 % at 0 V but dips to 34 % at 0.3 to 0.6 V and reaches 90 % only
above 1.5 V.

The n-well sits on TRIG and loads it towards VSS. Cnw in the schematic is that load, estimated at
220 fF for the first cut from about 1750 um2 of well (the two devices with their taps and the
well's enclosure) at Magic's 0.12 fF/um2 for nwell, and at 440 fF for the built cell's twice the
gate area. It stays in the schematic until the cell is drawn and extracted,
beside the 20 fF wire estimate Cw_trig. The well junction is at 0 V in standby, so it adds no
standby current. It forward-biases only if TRIG is pulled below VSS by a fast falling rail, as
the 1.8 V detector's n+ diffusions on TRIG do.

### Coupling of an unpowered edge

VDD from 0 to 5 V in 1 ns or 10 ns, then held (edge.sp, hold.sp, tt, code 4, detector alone, no
follower gate on TRIG):

| C_rc | TRIG peak, 1 ns edge (V) | TRIG peak, 10 ns edge (V) | TRIG down to 2.5 V, rail held at 5 V (ns) | held at 4 V (ns) |
|---|---|---|---|---|
| pfet accumulation, well on TRIG (chosen) | 4.516 | 4.449 | 170 | 103 |
| pfet inversion, well on VDD | 4.903 | 4.718 | 141 | 69 |
| nfet inversion | 3.462 | 3.418 | 112 | 22 |
| nildar_rc_detector's MIM (1.8 V cell, for reference) | 4.987 | 4.913 | 205 | 138 |

With the built cell (C and Cnw both doubled) the same edge reads 4.533 V (1 ns) and 4.466 V
(10 ns), and TRIG reaches 2.5 V 172 ns after the 1 ns edge (a hand run of edge.sp on the built
netlist). The accumulation capacitor couples 90 % of a 1 ns edge and holds TRIG up the longest of the three
gate connections, so the lead's proposal stands. The pfet in inversion couples more at the edge,
because its well loads VDD and not TRIG, but its dip at 0.3 to 1 V lets TRIG fall 17 to 33 % sooner.
Most of the loss against the MIM is the well's load and not the depletion at 0 V. With Cnw set to
0, 220 fF and 440 fF the peak on a 1 ns edge reads 4.913, 4.516 and 4.245 V, and TRIG reaches
2.5 V after 177, 170 and 163 ns (edge_cnw.sp), so the drawn well's extracted capacitance must be
checked against the estimate.

### Size

First cut: C_trig = tau / (13 Ru) = 297 ns / (13 x 6248 ohm) = 3.66 pF at the tester's bias. Less Cnw, Cw_trig
and the chain's own capacitance, the two gates carry 3.36 pF. A sweep of W at L = 6 um gave
tau(4) = 292.2, 296.7 and 303.5 ns for W = 96, 97.6 and 100 um, so each instance is 97.6/6 um in
4 fingers of 24.4 um (bin 20 to 1010 um wide, 4 to 8 um long), 585.6 um2 of gate and 1.68 pF at
3 V. The two instances take two mismatch draws. The total gate area was 1171 um2, against the
1800 um2 of the 1.8 V cell's two MIM units.

Built: each gate is 195.2/6 um in 8 fingers (1171 um2, 3.36 pF at 3 V), 2342 um2 in all, and Ru is
halved at the same tau. res_high_po's head resistance is a larger share of a short unit, so the
length came from two runs of the rc_tau bench rather than from the ratio: L = 6.0 um read 317.1 ns,
and L = 5.55 um reads 297.08 ns (`signoff sim signoff/nildar_3v3.toml rc_tau --corner tt`).

## Trim switches

S2 to S0 are nfet_g5v0d10v5, because TRIMn sits at up to 3.63 V. The first cut's 24/0.5 um in 4
fingers, from ron_*.sp (Vds 10 mV for Ron, Vgs 0 for the off current) with Ru from the same run:

| corner | Vgs (V) | Ron (ohm) | Ru (ohm) | Ron / Ru | off current at Vds 0.1 V / 0.3 V |
|---|---|---|---|---|---|
| ss, -40 C, res high | 3.0 | 84.2 | 6811 | 1.24 % | 0.1 pA / 0.3 pA |
| ss, -40 C, res low | 3.0 | 84.2 | 5112 | 1.65 % | 0.1 pA / 0.3 pA |
| tt, 27 C | 3.3 | 94.3 | 6248 | 1.51 % | 4.0 pA / 5.8 pA |
| ff, 105 C, res low | 3.6 | 107.6 | 5658 | 1.90 % | 0.66 nA / 0.92 nA |
| ff, 105 C, res high | 3.6 | 107.6 | 7539 | 1.43 % | 0.66 nA / 0.92 nA |

Built: Ru is halved, so the switches are 56/0.5 um in 8 fingers. The same decks with the built
switch and unit read:

| corner | Vgs (V) | Ron (ohm) | Ru (ohm) | Ron / Ru | off current at Vds 0.1 V / 0.3 V |
|---|---|---|---|---|---|
| ss, -40 C, res low | 3.0 | 42.7 | 2579 | 1.66 % | 0.1 pA / 0.3 pA |
| ff, 105 C, res low | 3.6 | 53.4 | 2839 | 1.88 % | 0.95 nA / 1.33 nA |
| ff, 105 C, res high | 3.6 | 53.4 | 3774 | 1.41 % | 0.95 nA / 1.33 nA |

The off current scales with the width and not with the length (64/0.6 um read 1.38 nA and 72/0.7
um 1.26 nA at 0.1 V), so it is the drain junction's, and the budget of 2 % for Ron and 1 nA off
cannot both be held at 0.3 V across the switch. 56 um keeps Ron under 2 % at every corner. An off
switch carries at most 1.33 nA against the 5 uA or more that the chain carries whenever TRIG is
above 0.1 V, so it moves R(code) by less than 0.03 %.

First cut: Ron grows with temperature, so the hot corner sets the width. At ff, 105 C and 3.0 V with res low it
would be 2.13 %, but the ff corners run at 3.6 V. A segment's voltage during the tester's step is
below 0.1 V, so the off current shunts 4 Ru by less than 0.03 %. Codes 0 to 7 at tt, 27 C read
within 0.32 % of (17 - code) / 13 x tau(4), from 386.8 ns at code 0 to 228.6 ns at code 7.

## tau(4)

The built cell (taurun.py, the same decks on the built netlist):

| corner | res and cap | step (V) | tau(4) at the corner's temperature (ns) | tau(4) at 27 C (ns) |
|---|---|---|---|---|
| tt, -40 C | nominal | 3.0 to 3.3 | 290.25 | |
| tt, 27 C | nominal | 3.0 to 3.3 | 297.17 | 297.17 |
| tt, 105 C | nominal | 3.0 to 3.3 | 308.72 | |
| tt, 27 C | nominal | 3.3 to 3.6 | 298.31 | 298.31 |
| ss, -40 C | high | 3.0 to 3.3 | 324.67 | 332.43 |
| ff, 105 C | low | 3.0 to 3.3 | 268.38 | 258.37 |
| ff, 105 C (crossing) | high | 3.0 to 3.3 | 356.50 | 343.15 |
| ss, -40 C (crossing) | low | 3.0 to 3.3 | 244.50 | 250.32 |

Every corner's tau(4) at 27 C lies inside the trim's reach of 221 to 407 ns, and TRIG takes 93.5 %
of the step. The temperature ratios at tt are 0.9767 (-40 C) and 1.0389 (105 C), whose centre is
300 / 1.0078 = 297.7 ns at 27 C, 0.1 % from the trim's target of 297.4 ns, so the target stays.
In the macro the follower's gate loads TRIG, and the tester reads tau(4) of 313.0 ns at tt (the
trimsweep table in notes/trim-3v3.md), so the tester picks code 5 there.

First cut: a direct step of the supply at 1 us (1 ns edge) with the straps at code 4, tau taken where TRIG falls
to 1/e of its peak above the pre-step level, as benches/rc_tau.sp measures it (tau_*.sp). The
same deck reads 296.72 ns for the 1.8 V nildar_rc_detector on its 1.62 to 1.92 V step. TRIG takes
93.1 % of the 0.3 V step at every corner (99.7 % in the 1.8 V cell), the rest being Cnw.

| corner | res and cap | step (V) | tau(4) at the corner's temperature (ns) | tau(4) at 27 C (ns) |
|---|---|---|---|---|
| tt, -40 C | nominal | 3.0 to 3.3 | 289.27 | |
| tt, 27 C | nominal | 3.0 to 3.3 | 296.74 | 296.74 |
| tt, 105 C | nominal | 3.0 to 3.3 | 309.19 | |
| tt, 27 C | nominal | 3.3 to 3.6 | 297.87 | 297.87 |
| ss, -40 C | high | 3.0 to 3.3 | 323.83 | 332.20 |
| ff, 105 C | low | 3.0 to 3.3 | 268.34 | 257.55 |
| ff, 105 C (crossing) | high | 3.0 to 3.3 | 357.41 | 343.03 |
| ss, -40 C (crossing) | low | 3.0 to 3.3 | 243.16 | 249.44 |

Every corner's tau(4) at 27 C lies between 249.4 and 343.0 ns, inside the trim's reach of 221 to
407 ns. The MOS capacitor has no cap corner, so the spread is the resistor's sheet corner and about
1.6 % that the kit's fet corners move res_high_po by (Ru at 27 C, res high, reads 6997, 7108 and
7222 ohm at ss, tt and ff). The step at 3.3 to 3.6 V reads 0.38 % above the step at 3.0 to 3.3 V.
`signoff sim signoff/nildar_3v3.toml rc_tau` on the same schematic read 296.74 ns at tt and
323.83 ns at ss_cold, as the hand runs do.

The temperature ratios at tt are tau(-40 C)/tau(27 C) = 0.9749 and tau(105 C)/tau(27 C) = 1.0420,
against 0.9733 and 1.0442 for the 1.8 V cell. Their centre is 300 / ((0.9749 + 1.0420) / 2) =
297.5 ns at 27 C, 0.1 ns from the trim's target of 297.4 ns, so the target can stay.

Eight mismatch draws at tt, 27 C (the kit's tt_mm section, seeds 1 to 8, mm_*.sp) read tau(4)
from 296.54 to 298.04 ns.

## Standby (first cut)

The detector's supply current in a 20 us transient at code 4 (leak_*.sp) is below 1 fA both at
tt, 27 C, 3.3 V and at ff, 105 C, 3.63 V with res low. In standby TRIG sits at VSS, so every
junction on the chain and the switches is at 0 V, and the kit's g5v0d10v5 models carry no gate
tunnelling. The n-well's own leakage is not modelled, and it is also at 0 V.
