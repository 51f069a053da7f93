# Nildar: trimmed ESD power clamp for a 1.8 V rail, SKY130 (datasheet)

<!-- run -->

## Description

Nildar is a gate-driven ESD power clamp for the 1.8 V rail of a power-gated SerDes domain, in
SKY130 (sky130A, 1.8 V nfet_01v8 devices, no drawn I/O cells). It is placed between the domain's
VDD and VSS and carries the current of an ESD event on that rail (2 kV HBM, 1.33 A peak, and a
2.0 A TLP as a stretch) at a rail of at most 4.0 V, while it draws nanoamps when powered and idle.

An RC edge detector (C_rc, 3.6 pF of MIM to VDD, and a res_high_po chain to VSS, with tau of
300 ns) sees a fast edge on the rail. A legal power-up (0 to 1.98 V in 2 us or slower) lifts its
output by a few tenths of a volt only. A source follower (nfet 80/0.15 um) copies the detector's
output onto the clamp's gate. There is no pfet, no inverting stage and no positive feedback, so no
state can hold the clamp on, and the clamp is latch-up free by construction. This is the
"Darlington" drive of *Design of a Latchup-Free ESD Power Clamp for Smart Power ICs*, section III.

R_pd (140 kohm) holds the clamp's gate through the tail of an HBM discharge, with tau_g of about
1 us. M_d, a diode from GATE back to TRIG, lets the gate go on a powered rail within 3 us. The
clamp is 300 fingers of nfet_01v8 20/0.18 um (6000 um) in one row. It is driven by its gate and
never relies on snapback. The detector's time constant is trimmed per die by three straps,
TRIM2 to TRIM0, which the integrating design ties to VDD or VSS after the wafer tester's step.

A discharge of the other polarity, which drives VSS above VDD, is carried by a separate reverse
diode beside the clamp (nildar_rdiode): the kit's diode_pw2nd_05v5 drawn as 200 n+ stripes of
31 x 0.6 um on VDD between p+ stripes on VSS, 6200 um of stripe in all.

## Block diagram

```
 VDD ──┬──────────────────────────┬───────────────────────┬────────
       │                          │ drain                 │ drain
     C_rc 3.6 pF                 M_f follower            M_c clamp
     (MIM, met3 plate on VDD)     │ nfet 80/0.15 um       │ 300 fingers
       │                          │                       │ of 20/0.18 um
 TRIG ─┼──────────────── gate of M_f   source ── GATE ────┤ gate
       │◄── M_d, lvt diode 2 x 10/0.15 um ───────┤        │
       │                                         │        │
     R_fix = 10 Ru                             R_pd       │ source
       │                                       140 kohm   │
     4 Ru ── shorted by S2 when TRIM2 = VDD      │        │
     2 Ru ── shorted by S1 when TRIM1 = VDD      │        │
     1 Ru ── shorted by S0 when TRIM0 = VDD      │        │
       │                                         │        │
 VSS ──┴─────────────────────────────────────────┴────────┴────────

 D_r, reverse diode (nildar_rdiode): diode_pw2nd_05v5, anode (p-well) on VSS, cathode (n+) on VDD
```

R_rc = (17 - code) x Ru, with Ru about 6.2 kohm of res_high_po 0.69 um. The switches S2 to S0 are
nfet_01v8 10/0.15 um. M_d, a diode-connected lvt nfet from GATE back to TRIG, conducts only while
GATE stands above TRIG by its threshold. After a powered spike it drains the gate's charge into
the detector. In the HBM tail the rising rail holds TRIG up, so M_d stays off. Every cell is
drawn (layout/draw.tcl) and the macro is delivered as the top cell nildar, with its GDS, its LEF
abstract and its netlists.

## Pins

<!-- pin table -->

| pin | type | connects to | notes |
|---|---|---|---|
| VDD | supply | the domain's 1.8 V rail | met4, over the clamp's and the reverse diode's length of the top bar; strap it to the rail metal along its whole length |
| VSS | ground | the domain's ground | met4, over the clamp's and the reverse diode's length of the bottom bar; strap it along its whole length |
| TRIM2 | strap input | VDD or VSS, by a link | met2 on the left edge; gate only, no DC current, weight 4 Ru |
| TRIM1 | strap input | VDD or VSS, by a link | met2 on the left edge; gate only, no DC current, weight 2 Ru |
| TRIM0 | strap input | VDD or VSS, by a link | met2 on the left edge; gate only, no DC current, weight 1 Ru |

The VDD and VSS bars run the macro's whole length, but only their part over the clamp and the
reverse diode is pin. The rest is obstruction in the LEF, because the clamp's current must not be
fed from the detector's end (140 um of bar would add about 0.5 ohm a rail). The LEF gives VDD and
VSS as INOUT with USE POWER and GROUND, and the TRIM pins as INPUT. A Verilog blackbox of the macro
with the same ports in the same order, verilog/nildar.v, serves an integrator's netlist, and a test
reads it in Icarus against the LEF's pins.

## Operating conditions

| parameter | range | notes |
|---|---|---|
| supply VDD | 1.62 to 1.98 V | |
| temperature | -40 to 105 C | |
| domain decoupling on the rail | 20 pF to 10 nF | every row that the decoupling moves runs at both ends (Electrical characteristics) |
| decoupling during the tester's step | at most 300 pF | the production trim holds its 2 % up to 300 pF and refuses above it |

## Straps and trim

A bit of 1 ties the pin to VDD and shorts its segment, and a bit of 0 ties it to VSS. As drawn,
the macro's own straps are at code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS) until the integrating
design programs them.

<!-- strap table -->

**Production trim.** The wafer tester steps the supply from 1.62 to 1.92 V at code 4 and 27 C and
records the pin current (the mean of 256 repeated steps) and the pin voltage. The procedure
(nildar/trim.py) fits the detector's decay and subtracts what the pin voltage explains, which is
the decoupling's C dV/dt and the idle conductance. It picks the code whose tau is nearest
297.4 ns, the temperature centre, where the excursions of tau at -40 and 105 C about 300 ns are
equal. It refuses a trace that it cannot fit within its 2 % budget and then gives no code.

**Link duty.** Each TRIM pin must be a direct tie to VDD or VSS, made by a link of the integrating
design (a metal option or a programmed link). It must not be a driven signal or a keeper. The pins
are gates only, so a link carries no current, and a tie is valid from the first nanosecond of an
unpowered event, when no logic is alive. A floating TRIM pin leaves the code undefined during ESD.

**Decoupling during the step.** The trim reads the detector's 1 pC against the decoupling's
charge. With the tester's stated supply tail (the last 1 %, 3 mV, settling with 150 ns) it holds
its 2 % up to 300 pF of decoupling on the rail and refuses the trace at 1 nF and 10 nF, at five
corners (`make trim-decoupling`, run before the detector was drawn, with the driver and clamp extracted, notes/trim-procedure.md). A domain
with more decoupling must be trimmed with at most 300 pF on the rail during the step, for
instance at wafer sort before the domain's decoupling is connected. The code belongs to the die.

## Placement, guard rings and the bus

| cell | width x height (um) | area (um2) | contents |
|---|---|---|---|
| nildar | 711.4 x 46.0 (LEF) | 32726 | the four cells, the VDD and VSS bars, TRIG and GATE (348.8 x 46.0 before the reverse diode) |
| nildar_rc_detector | 100.2 x 34.3 | 3430 | two 30 x 30 um MIM units, the 17-unit chain with a dummy at each end, S2 to S0 |
| driver | 79.6 x 22.3 | 1772 | M_f, M_d and R_pd |
| clamp | 161.0 x 34.0 | 5474 | M_c, 300 fingers in one row, with its bars |
| nildar_rdiode | 362.6 x 45.0 | 16317 | 200 n+ stripes of 31 x 0.6 um between 201 p+ stripes, 0.3 um apart, with its bars |

Sizes are the drawn cells' bounding boxes in build/layout/ (`make layout`), and the areas are
signoff's (CELL.area_um2 in `signoff run` of signoff/nildar_core.toml and nildar_macro.toml).

The macro is one row, left to right the detector, the driver, the clamp and the reverse diode, between a VSS bar along
its bottom edge and a VDD bar along its top edge, each met3 and met4 6 um wide. The detector's MIM
units sit below the VDD bar, outside its capm spacing, and their bottom plate (met3) joins the bar's
met3. TRIG and GATE are short routes between neighbouring cells. The clamp has a p+ ring on VSS
inside an n-well ring on VDD, and the driver and the detector each have a p+ ring on VSS. Other
circuits' n-wells and p+ diffusions must be kept outside these rings.

The macro should be placed under the domain's rail, so that the rail metal can strap each pin along
its whole length. Strapped so, the bus from each pin to the farthest point of the farthest finger
is 6.9 mohm on VDD and 17.8 mohm on VSS (about 8.3 and 19.3 mohm on a recount that solves the bars
as sheets), against 50 mohm each (notes/bus-resistance.md, by hand
from the drawn squares and the cuts counted in the GDS). Joined at one end of a pin only, VDD reads
up to 135 mohm and VSS 261 mohm, so the strap along the pin is a condition of use.

A 2.0 A pulse of 100 ns heats every strip, strap and cut of the clamp's path by less than the
100 K allowed (adiabatic, dT = J^2 rho t / c_v). The largest rises are 48 K in the via1 cuts at the
bar end of each source strip, which carry 1.28 mA a cut, 4.4 times the kit's DC figure, and 22 K in
the licon cuts. The kit gives electromigration figures only, so these ratios are stated, not held.

![Drawn macro](macro.png)

The drawn macro, from layout/draw.tcl (`make layout-png`), shows the detector (left), the driver and
the clamp (right).

<!-- electrical characteristics -->

## Reverse stress

A discharge that drives VSS above VDD on the unpowered macro is carried by the reverse diode and
by the clamp's drain junctions. The clamp's channel stays off, because the follower drains GATE
towards VDD in reverse. The row reverse_rail holds the reversed rail at 1.33 A for 100 ns to at
most 1.5 V on the extracted cells. The kit's junction models carry no p-well resistance, so in
simulation the clamp's junctions still take about half of the pulse, and the row alone is not the
evidence for silicon.

The estimate by hand puts the clamp's bodies behind the 23 ohm of p-well between its p+ ring and
its drains, and the diode behind its own spreading between each n+ stripe and its p+ neighbours
(0.14 ohm at 4.4 kohm/sq) and the kit's series resistance (981 ohm um2 over the junction's
3720 um2, 0.26 ohm). The diode then carries about 1.22 A of the 1.33 A, and the estimated
reversed rail is 1.338 V at tt, 1.407 V at ss_cold_rlow and 1.221 V at ff_hot, before about 25 mV
of the diode's drawn metal and contacts (notes/reverse-diode.md, notes/reverse-diode-layout.md).

The kit's diode model states its saturation current and capacitance per um2 and its series
resistance and high-injection knee per m2. Read in the unit of its saturation current, as every
simulated row reads it, the model has no series resistance, so each stripe carries the kit's
981 ohm um2 as rs_int, in the schematic and in the extracted netlist that is simulated
(nildar.merge). Its knee, read in the same unit, lies at 0.13 A/cm2, four decades below the onset
of high injection in the p-well. With that knee the estimate is 1.668 V at ss_cold_rlow, over the
limit, and with a knee at the physical onset it is 1.477 V. The estimate therefore stays on the
pending list (reverse_silicon) until the diode's high-current behaviour is measured.

The diode adds 3.35 pF to the rail at 1.8 V (5.47 pF at 0 V) and about 40 nA of leakage at
105 C, which the standby, leak_hot, ramp, spike and trim rows include.

## Residue after a discharge

The driver has no state, so the gate lets go while the tail of an HBM discharge still flows, and
what arrives on the rail after that stays there: nothing on an unpowered die drains it. The row
hbm_residue_4us prints the rail 4 us after the start of the 2 kV discharge at every corner
(Electrical characteristics), about 2.0 V at tt and 3.3 V at ss_cold_rlow, and the row
hbm_gate_over_trig prints how far GATE stands above TRIG in the tail, where M_d caps the hold.
Raising R_pd to hold the gate longer would slow the powered recovery past its 3 us, which is why
the residue is stated rather than held to a limit.

The detector answers a step of the rail, not its level, so a second discharge on the residue fires
the clamp from a higher start. `make second-discharge` runs a second 2 kV discharge 20 us after the
first, after trim, at every corner of both macros (outside CI). Its peak passes the single
discharge's limit at three corners of each macro:

| macro | corner | rail at 4 us (V) | rail at the second (V) | second peak (V) |
|---|---|---|---|---|
| nildar | tt | 1.999 | 1.998 | 4.353 |
| nildar | ss_cold | 2.253 | 2.253 | 4.581 |
| nildar | ff_hot | 1.661 | 1.646 | 3.969 |
| nildar | ff_hot_rhigh | 1.237 | 1.227 | 3.599 |
| nildar | ss_cold_rlow | 3.280 | 3.280 | 6.435 |
| nildar_3v3 | tt | 2.588 | 2.587 | 6.336 |
| nildar_3v3 | ss_cold | 3.456 | 3.456 | 7.804 |
| nildar_3v3 | ff_hot | 1.669 | 1.610 | 5.574 |
| nildar_3v3 | ff_hot_rhigh | 0.766 | 0.734 | 4.936 |
| nildar_3v3 | ss_cold_rlow | 5.465 | 5.465 | 11.838 |

These figures are from `python3 -m nildar.second` on the extracted cells of commit 4a7eead with
the hbm bench's second step (the working tree of commit ba07e86), before the reverse diode was
added, which a positive discharge leaves reverse biased (notes/second-discharge.md). A test flow
must therefore discharge the part between stresses, as HBM test practice does (*Electrostatic
Discharge Sensitivity Testing: Human Metal Model (HMM), Component Level*, section 8.1.4: a second
between stresses with the stressed pins grounded through 1 Mohm).

## The model

nildar/model.py predicts the macro from its own block runs, which the sign-off's model bench makes
at every corner with every cell extracted (nildar/blocks.py). The block runs give the
detector's R(code) and C, the follower's curve and R_pd, GATE's capacitance, the clamp's
I(V_GATE, V_D), the leakage against temperature and the kit's mismatch spreads. The model's
equations are these:

| figure | equation |
|---|---|
| time constants | tau(code, T) = R(code, T) x C_trig(T), and tau_g = R_pd x C_G |
| on-time after an unpowered edge that holds the rail at V_R | C_G(V) dV/dt = I_net(TRIG, V) with TRIG = V_R exp(-t / tau), from the follower's V_GATE(V_R) until the clamp is below 1 mA |
| false-trigger current on a 0 to V_DD ramp of t_r | the clamp's current where GATE balances the follower's current against what the rising drain couples through C_GD into R_pd, plus the detector's current and the displacement current of the macro's capacitance on VDD |
| rail against current for a 100 ns pulse | rail = (1 + T / tau_p)(V_GATE(I) + Vth_f(V_GATE)) / k, with k = C_VT / C_TRIG the part of TRIG's capacitance coupled from VDD and tau_p = R(code) C_TRIG at the pulse's plateau, plus the drawn bus's I x 19.3 mohm (the mean over the fingers, pins strapped) |
| leakage | I(T) = I_0 + I_1 exp(-E_a / kT) through the block runs at -40, 27 and 105 C |

I_net is the driver's measured current into GATE, which is M_f's current less R_pd's and M_d's.
The table below compares the model with the transistors from the same run. model_agreement
compares the model's rail at its ports with the extracted figure, both without the bus, and the
die's rail adds the bus.

<!-- model table -->

The model reads the rail high at every corner. On the transistors the pulse's edge charges GATE
above what the current needs, and the follower is then off, so TRIG stays below V_GATE + Vth_f for
the rest of the pulse (notes/model.md). The model's view of the trim (rows model_trim and
model_trim_3sigma) sweeps res x cap between the kit's low and high sections across every code
boundary at -40, 27 and 105 C, which the sign-off's corners, with res and cap tied, cannot.

## Curves

Each plot names, under it, the run and the folder it was drawn from.

![TLP rail against current](tlp_iv.png)

The TLP I-V plot gives the peak rail of a 100 ns pulse against the line's set current. The dots
are extracted, with 1.33 and 2.0 A at every corner from the sign-off's rows and 0.5, 1.0 and 1.5 A
at tt and ss_cold_rlow from `make datasheet`'s own runs. The lines are the model's curve of each
corner.

![HBM rail and gate over 4 us](hbm.png)

The 2 kV HBM discharge at the hardest corner for its tail (ss_cold_rlow, code 1), observed for
4 us, shows the rail and the clamp's gate, both against the die's VSS.

![Ramp current](ramp.png)

A legal power-up, 0 to 1.98 V in 2 us, is shown at the corner with the most false-trigger current
(ff_hot_rhigh, code 7), with the macro's current and the rail.

![tau and code against corner](tau_code.png)

The detector's time constant before trim (code 4) and after trim, and the code that the production
trim picks, are plotted against corner.

![Leakage against temperature](leakage.png)

The idle supply current against temperature is shown from the model and its block runs at each
corner, with the transistor rows standby and leak_hot.

## nildar_3v3, the 3.3 V variant

nildar_3v3 is the same clamp for the domain's 3.3 V I/O rail (3.0 to 3.6 V, -40 to 105 C), with
every device that sees the rail a g5v0d10v5 part. It carries the same events (2 kV HBM, 1.33 A
TLP and 2.0 A as a stretch) at a rail of at most 6.0 V, 2.4 V above the highest supply. Its rows
are the project's own, judged with its four cells drawn and extracted (capacitance only) in every
bench. It ships as the top cell nildar_3v3 with its GDS and LEF (`make layout`), drawn by the same
script as nildar, and the netlist netlist/nildar_3v3.spice over the leaves
xschem/nildar_3v3_rc_detector.sch, nildar_3v3_driver.sch, nildar_3v3_clamp.sch and
nildar_3v3_rdiode.sch, with the blackbox verilog/nildar_3v3.v. Every cell of
either macro carries its macro's name, so both macros read into one chip GDS without a clash.

| device | as built | why |
|---|---|---|
| C_rc | two pfet_g5v0d10v5 gates of 195.2/6 um, gate on VDD, source, drain and n-well on TRIG (3.36 pF each at 3 V) | no kit document on this machine rates cap_mim_m3_1 for a 3.3 V rail; VDD at or above TRIG accumulates the well, so it holds 46 % of its value at 0 V and 94 % from 0.5 V |
| R_rc | 17 units of res_high_po 0.69 x 5.55 um (3.14 kohm), 10 fixed and 4, 2, 1 across S2 to S0 | the 1.8 V trim, at twice the detector's charge for the tester's fit (notes/trim-fit-3v3.md) |
| S2 to S0 | nfet_g5v0d10v5 56/0.5 um | Ron under 2 % of Ru at every corner |
| M_f | nfet_g5v0d10v5 400/0.5 um | charges the clamp's gate and C_h within the TLP edge |
| R_pd | res_high_po 0.35 x 39.5 um (40 kohm), not trimmed | tau_g of about 0.9 us between the HBM tail and the powered recovery |
| M_d | nfet_g5v0d10v5 2 x 10/0.5 um, diode from GATE to TRIG | an enhancement device, 0.70 V threshold at ff, 105 C, so it stays off while the clamp fires |
| C_h | two pfet_g5v0d10v5 gates of 195.2/6 um on GATE, well on VSS (about 6.7 pF) | shunts the clamp's gate-drain charge in the wake ramp (notes/ramp-gate-coupling-3v3.md) |
| M_c | 240 x nfet_g5v0d10v5 50/0.5 um (12000 um) | the rail equation with the thick oxide's current (notes/clamp-3v3-sizing.md) |
| D_r | diode_pw2nd_05v5, 124 n+ stripes of 50 x 0.6 um between p+ stripes at 0.3 um (6200 um of stripe) | carries a reverse discharge (VSS above VDD); the thin-oxide diode is rated 5.5 V against the rail's 3.63 V (notes/reverse-diode.md) |

Device figures are from the notes' schematic hand runs, except R_pd's length, which is centred in
its window on the extracted cells (notes/driver-3v3.md). The pins are those of nildar, in the same
order (VDD, VSS, TRIM2, TRIM1, TRIM0), with the same strap duty, and VDD is the 3.3 V rail. The
TRIM pins drive g5v0d10v5 gates, which the kit names for 5.0 V, so a strap to the rail at 3.6 V
stays below that.

<!-- variant pin table -->

| cell | contents |
|---|---|
| nildar_3v3 | the four cells in one row between met3 and met4 VDD and VSS bars, VDD and VSS pins over the clamp and the reverse diode, 686.6 x 67.5 um (458.8 x 67.5 um before the diode) |
| nildar_3v3_rc_detector | C_rc's two gates in one n-well on TRIG inside a thick-oxide n+ ring, the 17-unit chain with a dummy at each end, S2 to S0, a thick-oxide p+ ring on VSS |
| nildar_3v3_driver | M_f, M_d and R_pd in a thick-oxide p+ ring; C_h in its own n-well on VSS with an n-tap strip between its two columns |
| nildar_3v3_clamp | eight devices of 30 fingers in one row with a p+ tap column between devices, thick-oxide p+ and n+ rings |
| nildar_3v3_rdiode | 124 n+ stripes of 50 x 0.6 um between 125 p+ stripes, thin oxide, 2.0 um from the clamp's cell, 225.8 x 64.0 um |

The bus from each pin to the farthest finger, with each pin strapped along its length, is 7.8 mohm
on VDD and 21.2 mohm on VSS, against 50 mohm each, and at 2.0 A for 100 ns the hottest part rises
13 K (the via1 cuts at the bar end of each source strip). Joined at one end of a pin only, VSS reads
385 mohm, so here too the strap along the pin is a condition of use (notes/bus-resistance-3v3.md,
by hand from the drawn squares and the cuts counted in the GDS).

| parameter | range | notes |
|---|---|---|
| supply VDD | 3.0 to 3.6 V | the powered rows run at 3.63 V |
| temperature | -40 to 105 C | |
| domain decoupling on the rail | 20 pF to 10 nF | TLP, HBM, ramp, loop and standby rows run at both ends; the powered spike at 100 pF only |
| decoupling during the tester's step | at most 300 pF | `make trim-decoupling-3v3`, notes/trim-3v3.md |

**Production trim.** The tester steps the supply from 3.0 to 3.3 V at code 4 and 27 C, and the same
procedure picks the code nearest 297.4 ns (the variant's temperature centre is 297.7 ns,
notes/detector-3v3.md). The follower's gate loads TRIG, so tau(4) on the macro reads about 5 %
above the detector alone, and the code picked at tt is 5.

<!-- variant characteristics -->

What is not covered for the variant, beyond the list below: the powered spike is judged at 130 V
and 100 pF. A larger spike holds the clamp on longer, and at ff, 105 C, res high, 3.6 V a 200 V
spike took 3.10 us on the schematics (signoff/pending, spike_level_3v3 and spike_decoupling_3v3).
The kit's cap corner moves only the fixture's decoupling for the variant (its capacitors are MOS
gates), so its corners cross res against the process and need no hand-run crossings.

**Reverse stress.** The variant's reverse_rail row holds the reversed rail at 1.33 A to at most
1.5 V on the extracted cells, with its own reverse diode. The estimate by hand, as for nildar, is
1.268 V at tt, 1.341 V at ss_cold_rlow and 1.149 V at ff_hot without the kit's knee, and 1.582 V at
ss_cold_rlow with it (notes/reverse-diode.md).

**The model.** The variant's model reads the TLP rail through the same equation, where TRIG's
coupling from VDD is k = 0.90 at tt against the 1.8 V macro's 0.97: C_rc's n-well on TRIG and the
thick-oxide follower's gate hold about a tenth of TRIG's capacitance off VDD. The row
model_agreement holds the model within 10 % of the extracted rail at every corner.

![nildar_3v3 TLP rail against current](tlp_iv_3v3.png)

![nildar_3v3 HBM rail and gate over 4 us](hbm_3v3.png)

![nildar_3v3 ramp current](ramp_3v3.png)

The variant's curves are drawn as nildar's, from the same run: the TLP rail against the line's
current (dots extracted, lines the model), the 2 kV HBM discharge at ss_cold_rlow over 4 us, and
the 0 to 3.63 V ramp at ff_hot_rhigh.

## What is not covered

- Every cell is extracted with capacitance only, and the metal's resistance is a hand figure
  (Placement, guard rings and the bus). The extraction also puts about 164 fF from TRIG to VDD over
  the MIM units' top plates, where the kit's MIM model already holds that coupling, so the
  extracted tau reads about 4.6 % high and the trim absorbs it (notes/detector-layout.md).
- The reversed rail on silicon is an estimate by hand (Reverse stress). The kit models no well or
  substrate resistance, and its diode's high-injection knee is stated in another unit from its
  saturation current, so the estimate leaves the knee out (1.407 V at ss_cold_rlow) and gives the
  figure with it beside (1.668 V).
- A second discharge soon after the first is not a row. Its peak passes 4.0 V (6.0 V for the
  variant) at three corners of each macro (Residue after a discharge).
- Self-heating of the clamp during a pulse is not modelled by the kit's devices and was not run.
  Neither was the 2.0 A TLP beyond its stretch row, or any pulse longer than 100 ns.
- The HBM bench has no tester parasitics beyond its 1 ns edge.
- Only the 2 us power-up ramp is run. Slower ramps lift TRIG less.
- The supply of the powered benches (spike, standby) is a source behind 1 ohm and the fixture's
  bond wires. Its own impedance beyond that is not modelled.
- The strap links are wires in every bench. A link's own resistance and leakage are not included.
- The loop's phase margin is a small-signal figure at the on-state of 1.33 A. Large-signal ringing
  is seen only in the tlp and hbm transients.
- The rows rc_tau_code4 and core_rc_tau_code4 are the detector alone, without the follower's gate
  load on TRIG and without the fixture. The trim rows measure tau on the macro's TRIG.
- The powered recovery grows with the spike's size. At ff, 105 C and res high, a powered spike
  that drives the clamp above about 3.7 A (425 V behind 50 ohm) keeps it on past 3 us (hand runs,
  notes/spike-level.md, open after three recorded attempts).
- The crossings of res against MIM (res low with cap high, res high with cap low) and ff, 105 C at
  1.62 V are hand runs outside the sign-off (`make crossings`, notes/crossings.md), not rows.
- Mismatch runs are 8 fixed-seed samples at tt, ss_cold and ff_hot. The model's trim view adds
  20000 drawn dies, but only for the chain's segments, the fit and res x cap.
- CDM, latch-up and system-level (IEC 61000-4-2) events were not run. The metal's heating under a
  pulse is an adiabatic estimate by hand at 2.0 A and 100 ns, with no kit rating to hold it to.
- The 3.3 V variant nildar_3v3 is a separate macro with its own section above.
