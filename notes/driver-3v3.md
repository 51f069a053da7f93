# nildar_3v3_driver: sizing of the 3.3 V driver

nildar_3v3_driver (xschem/nildar_3v3_driver.sch) is the 1.8 V driver's topology on g5v0d10v5 devices. The
follower M_f lifts GATE from TRIG, R_pd holds the clamp's gate through the HBM tail and lets it go
after a powered spike, and M_d takes GATE down with TRIG after a powered spike.

As built:

| device | kit device | size | why |
|---|---|---|---|
| M_f | nfet_g5v0d10v5 | 20 x 20 / 0.5 um (400 um) | charges the clamp's gate and C_h within the TLP edge |
| R_pd | res_high_po_0p35 | L = 39.5 um, about 40 kohm (tt, 27 C) | tau_g about 0.9 us on the clamp's gate and C_h, centred in its window on the extracted cells |
| M_d | nfet_g5v0d10v5 | 2 x 10 / 0.5 um | enhancement diode, 0.70 V threshold at ff, 105 C; middle strip on TRIG |
| C_h | pfet_g5v0d10v5 | 2 x 195.2 / 6 um, gate on GATE, source, drain and well on VSS | about 6.7 pF that shunts the clamp's gate-drain charge |

The first cut (M_f 300 um, R_pd 57.5 um, no C_h) met every row but lifted GATE by 0.40 V in the
wake ramp at ff_hot_rhigh and drew 0.57 mA there, against the ramp budget of 0.2 mA, and its
gate-drain charge made the tester's second decay (notes/ramp-gate-coupling-3v3.md). C_h is an
accumulation capacitor as C_rc is: GATE at or above VSS accumulates its well, so it holds 46 % of
its value at 0 V and 94 % from 0.5 V. GATE's rise in the ramp is tau_g x (C_gd / C_G) x dV/dt,
so C_h lowers it at a fixed tau_g, and R_pd shrinks to keep tau_g.

### The built driver's window
`signoff sim signoff/nildar_3v3.toml hbm --corner ss_cold_rlow`, `spike --corner ff_hot_rhigh` and
`ramp --corner ff_hot_rhigh` with R_pd's length changed in a scratch copy of the schematic (the
other leaves as built, after trim, schematic):

| R_pd length (um) | 33.6 | 37.8 | 42 | 46.2 | 50.4 |
|---|---|---|---|---|---|
| HBM rail over 4 us, ss_cold_rlow (V) | 7.424 | 6.491 | 5.683 | 4.980 | 4.572 |
| spike recovery, ff_hot_rhigh (us) | 2.275 | 2.532 | 2.789 | 3.045 | 3.300 |
| ramp peak, ff_hot_rhigh (mA) | 0.104 | 0.134 | 0.173 | 0.221 | 0.280 |

On the schematics the HBM row reaches 6.0 V at about 40.3 um and the recovery 3 us at about
45.5 um, so 43 um, the length first drawn, sat 6 % above the one end and 6 % below the other. The
sheet and temperature spread of R_pd is inside these figures, because the two corners are its
extremes. The whole configuration's figures at the drawn length are in the README's results table.

### The window on the drawn cells

Drawing moved the window down. The extraction puts 255 fF of wiring on GATE and 54 fF on TRIG in
nildar_3v3_driver, and the clamp's gate lead and the detector's TRIG add their own, so GATE decays
more slowly after a powered spike. With R_pd drawn at 43 um, the spike at ff_hot_rhigh read
3.056 us on the three extracted cells and missed its row (design failure, mended by the length
below). The sweep was repeated on the extracted cells: R_pd's length changed in both
xschem/nildar_3v3_driver.sch and layout/draw.tcl in scratch clones of commit f0d8322, then
`signoff sim signoff/nildar_3v3.toml hbm --corner ss_cold_rlow` and `spike --corner
ff_hot_rhigh`, after trim, every cell extracted (Magic, capacitance only). The 39.5 um column is the
drawn cell of commit 9a6d0e8, run the same way.

| R_pd length (um) | 36 | 39 | 39.5 | 41 | 43 |
|---|---|---|---|---|---|
| HBM rail over 4 us, ss_cold_rlow (V) | 6.144 | 5.567 | 5.476 | 5.216 | 4.890 |
| spike recovery, ff_hot_rhigh (us) | 2.597 | 2.794 | 2.827 | 2.925 | 3.056 |

The HBM row reaches 6.0 V at about 36.8 um and the recovery 3 us at about 42.1 um. The window is
narrower than on the schematics (40.3 to 45.5 um there) and its centre is at about 39.4 um, so
R_pd is drawn at 39.5 um, 7 % above the one end and 7 % below the other. The margins that remain
are 0.52 V on the HBM tail and 0.17 us on the recovery.

Two hold capacitors were tried before this one. Five gates (about 17 pF) with M_f at 300 um and
R_pd at 28.75 um put the ramp at 0.07 mA, but M_f charged the larger gate too slowly and the HBM
rail over 4 us at ss_cold_rlow read 6.18 V. With M_f at 600 um and R_pd at 31 um it read 5.67 V,
with the TLP rail at 1.33 A 4.49 V at ss_cold_rlow, at the edge of its 4.5 V budget, and 5860 um2
of capacitor. Two gates with M_f at 400 um keep the TLP rail at 4.40 V and the ramp under budget.

The sections below are the first cut's sizing runs, with the first cut's devices.

## How the figures were made
Every figure here is a schematic hand run, from decks in build/h_driver3v3/ (not committed), ngspice
with benches/.spiceinit and one thread. The driver is netlisted from its schematic (`make
build/netlist/nildar_3v3_driver.spice`) and simulated with the other two leaves netlisted from their own
schematics as they stood during this work (nildar_3v3_clamp: 240 devices of 50 / 0.5 um by mult;
nildar_3v3_rc_detector: a g5v0d10v5 gate capacitor and the 17-unit chain) and with the top cell
netlist/nildar_3v3.spice. The decks are the fixture and the stimulus and measures of benches/tlp.sp,
hbm.sp, spike.sp, ramp.sp and standby.sp copied into scratch decks, with the kit's sections
composed file by file as nildar.crossings composes them. The TLP line is charged to 50 ohm x itlp
+ 6.0 V. The straps are at the code that `signoff sim signoff/nildar_3v3.toml tlp --corner C`
picked for the first-cut driver (tt 5, ss_cold 6, ff_hot 3, ff_hot_rhigh 7, ss_cold_rlow 3), and the
spike is also run at code 4 and the worse is given. Where `signoff sim` ran the same bench (tlp,
hbm, standby), it agrees with the hand decks to within 1 mV or 1 %.

The spike at 130 V drives the clamp to 0.37 to 0.43 A only, below the 0.5 A that nildar.measure's
recovery requires before it gives a figure. The recoveries here are from `python3 -m
nildar.measure recovery TRACE --start 2e-6 --arm 0.1`, the same measure armed at 0.1 A.

The first sizing runs used stand-ins for the other leaves (an ideal 3.6 pF and 82 kohm detector,
and a clamp of 200 x 40 / 0.5 um). They placed R_pd at 82 kohm between 69 and 97 um of
res_high_po_0p35. The real clamp has about 1.5 times the gate and the leakage, which moved the
window down and narrowed it, so those figures are superseded.

## M_f
TRIG is stepped from 0 to 3.5 V in 0.1 ns with VDD at 4.5 V and nildar_3v3_clamp on GATE. The time to
90 % of GATE's value at 30 ns is:

| M_f width | tt | ff_hot_rhigh |
|---|---|---|
| 200 um | 2.02 ns | 2.62 ns |
| 300 um | 1.47 ns | 1.92 ns |
| 400 um | 1.15 ns | 1.53 ns |

300 um is taken (1.14 ns at ss_cold_rlow). Against 200 um, with R_pd at 57.5 um in both, it lowers
the HBM rail's first peak at tt from 4.68 V to 4.43 V and moves the TLP rail by less than 15 mV (tt
and ss_cold_rlow). The driver loads TRIG with 0.33 pF at rest (tt, 3.3 V, AC). The trim absorbs it:
the tester's tau(4) at tt was 314.2 ns with the 200 um, 82 kohm first sizing and 320.8 ns with the
first-cut driver, and the code stayed 5.

## R_pd and its window
tau_g = R_pd x C_gate is 58.2 kohm (op of res_high_po_0p35, L = 57.5 um, tt, 27 C) x 16.9 pF
(nildar_3v3_clamp's gate at 0.5 V, tt, AC), about 0.98 us. R_pd is 46.6 kohm at ss_cold_rlow and
71.7 kohm at ff_hot_rhigh (x0.80 and x1.23).

R_pd scaled by its length. The HBM figure is at ss, -40 C, res and cap low, code 3. The recovery is
at ff, 105 C, res and cap high, 3.63 V, the worse of code 7 and code 4. The ramp is at
ff_hot_rhigh, code 7.

| R_pd | L (um) | HBM rail over 1 us (V) | HBM rail over 4 us (V) | spike recovery (us) | ramp peak (mA) |
|---|---|---|---|---|---|
| x0.8 | 46.0 | 6.414 | 6.995 | 2.292 | 0.256 |
| x0.9 | 51.75 | 5.660 | 6.220 | 2.556 | 0.388 |
| x1.0 | 57.5 | 5.026 | 5.565 | 2.819 | 0.569 |
| x1.1 | 63.25 | 4.489 | 5.002 | 3.081 | 0.808 |
| x1.2 | 69.0 | 4.429 | 4.517 | 3.343 | 1.110 |
| x1.3 | 74.75 | 4.429 | 4.429 | 3.604 | 1.482 |

The HBM rail over 4 us reaches 6.0 V at about L = 53.7 um and the recovery reaches 3 us at about
61.5 um, so 57.5 um sits in the middle of a window of only +-7 %. Neither end keeps a margin like
the 1.8 V driver's (its 3.5 V and 2.7 us budgets). Two things make it narrow:
- At ff, 105 C and 3.63 V the clamp leaks 1.53 uA, so the 1 uA band is met only when GATE is down
  to about 25 mV (by hand, with a subthreshold slope factor of 1.4). From the 0.45 to 0.50 V that
  the 130 V spike leaves on GATE 100 ns after it, that is a fall by a factor of about 20, which
  takes 2.8 us at ff_hot_rhigh.
- M_d conducts only while GATE is its threshold above TRIG (0.6 to 0.7 V at 105 C), so at this
  spike level it does not act and the recovery is R_pd's alone.

The window can be widened outside this cell: a clamp with less leakage at 105 C, or the
architecture's fallback of a hold capacitor on GATE with R_pd tracking the trim, which takes R_pd's
spread out of tau_g. Neither was run.

## M_d
M_d's threshold at ff, 105 C is read from the kit's model by an op of the drawn device (2 x 10 /
0.5 um, Vds 0.1 V, Vbs 0, ff_hot's section, whose fet parameters ff_hot_rhigh shares): BSIM4's vth
is 0.700 V, and Vgs at 0.1 uA x W / L (4 uA) is 0.626 V. At tt they are 0.837 and 0.783 V, at
ss_cold_rlow 0.963 and 0.925 V. A source above VSS raises them further.

M_d's current is read through a 0 V source in series with its source in a scratch copy of the
netlist, positive from GATE to TRIG. It includes M_d's junction and overlap current.

| corner | spike, 130 V, peak GATE to TRIG | spike, peak TRIG to GATE | ramp, peak either way | TLP plateau (30 to 90 ns), mean | HBM, 0.1 to 1 us, mean |
|---|---|---|---|---|---|
| ff_hot | 0.434 mA | 15.6 uA | 20.1 nA | 19 nA | 1.19 uA |
| ff_hot_rhigh | 0.447 mA | 14.2 uA | 20.1 nA | 30 nA | 2.60 uA |
| tt | 1.33 mA | 18.2 uA | 19.6 nA | 23 nA | 0.24 uA |
| ss_cold_rlow | 2.74 mA | 25.6 uA | 20.5 nA | 16 nA | 1.7 nA |

The TRIG to GATE peaks come at the spike's edge and are M_d's capacitance. In the ramp the kit's
channel current ([id]) peaks at 0.97 nA at ff_hot and 4.2 nA at ff_hot_rhigh, and the rest is
capacitive. While the clamp fires, M_d carries tens of nA. In the HBM tail at 105 C it takes a
little of GATE's charge into TRIG, and the rail's maximum there is still its first peak.

A native device in M_d's place shows the hazard that the enhancement device avoids. In a what-if
run with the stand-in leaves and the first sizing (M_f 200 um, R_pd 82 kohm), nfet_05v0_nvt
2 x 10 / 0.9 um raised the ramp at ff_hot_rhigh from 0.33 to 0.77 mA and the HBM rail over 4 us at
ss_cold_rlow from 4.77 to 5.16 V.

M_d's width was chosen on the stand-in leaves with the first sizing (M_f 200 um, R_pd 82 kohm),
by the recovery at ff_hot_rhigh after spikes of 130 and 300 V: no M_d 2.70 and 3.50 us, 2 um 2.65
and 3.28 us, 10 um 2.60 and 3.22 us, 20 um 2.57 and 3.20 us, 40 um 2.54 and 3.16 us. The gain flattens above 20 um, and M_d's HBM cost was under 12 mV at every width.

## M_d in the powered spike
M_d's drain and gate are on GATE and its source on TRIG, so a positive drain current flows from
GATE to TRIG; a native device's hazard (H3) is the reverse, TRIG into R_pd while the clamp fires.
The spike deck that `signoff run` wrote for ff_hot and ff_hot_rhigh (3.63 V, 130 V, picked codes 3
and 6, CI's run of b602140), run again by hand with M_d's signed current and the two nodes measured:

| corner | M_d's current, least (A) | greatest (uA) | at | GATE there (V) | TRIG there (V) | clamp current there (mA) |
|---|---|---|---|---|---|---|
| ff_hot | 9.3e-13 | 499.3 | 2.0080 us | 0.841 | -0.181 | 6.6 |
| ff_hot_rhigh | 5.2e-13 | 537.8 | 2.0082 us | 0.859 | -0.181 | 6.8 |

The current never reverses. Its peak comes 2 ns after the spike's falling edge (2.005 to
2.006 us), which pulls TRIG 0.18 V below VSS through C_rc, while GATE is still at 0.85 V and the
clamp is already down from its peak (0.38 A at ff_hot, 0.42 A at ff_hot_rhigh) to under 7 mA.
That is the discharge M_d is there for. While the spike lasts (2.000 to 2.0055 us) GATE stands at
most 2.5 mV above TRIG and M_d carries at most 0.39 nA. The peaks that the rows print (521.4 and 559.8 uA) are the worse of the picked code and
code 4.

## The spike bench's arm
nildar.measure gives a recovery time only after the macro current has passed the arm, the check
that the spike fired the clamp. The variant's clamp takes 0.38 to 0.45 A of the 130 V spike at
100 pF (the five corners' ipeak_a in CI's run of b602140), under the 1.8 V macro's 0.5 A arm, so
its arm is 0.2 A (nildar.trimrun, spike_arm_a). The decks of tt, ss_cold and ff_hot_rhigh with the clamp's gate
tied to VSS in a what-if top (the clamp cannot fire) peak at 26.6 mA at ff_hot_rhigh, 28.2 mA at ss_cold and
28.8 mA at tt, the macro's own displacement current. 0.2 A stands 7 times above what a clamp that
never fired draws and half the least fired peak. At 20 pF the displacement reaches 0.17 A, which is
one reason the spike is judged at 100 pF only (spike_decoupling_3v3 in signoff/pending).

## Figures of the first cut
Hand runs as above, the first cut's driver, schematic leaves, the picked code.

| corner | TLP 1.33 A (V) | TLP 2.0 A (V) | HBM over 1 us (V) | HBM over 4 us (V) | spike recovery, worse of code and 4 (us) | spike peak (A) | ramp peak (mA) |
|---|---|---|---|---|---|---|---|
| tt | 4.007 | 4.558 | 4.433 | 4.433 | 0.955 | 0.399 | 0.0188 |
| ss_cold | 4.133 | 4.619 | 4.455 | 4.455 | 0.875 | 0.433 | 0.0175 |
| ff_hot | 3.901 | 4.536 | 4.465 | 4.465 | 2.134 | 0.369 | 0.203 |
| ff_hot_rhigh | 3.796 | 4.413 | 4.476 | 4.476 | 2.819 | 0.408 | 0.569 |
| ss_cold_rlow | 4.312 | 4.801 | 5.026 | 5.565 | 0.799 | 0.392 | 0.0176 |

The TLP figure is at the picked code. `signoff sim` gives the worse of the picked code and code 4,
which is at most 21 mV higher (4.332 V at ss_cold_rlow, code 4). Standby at 3.3 V, 27 C, tt is
0.00865 uA, and the leakage at ff, 105 C, 3.63 V is 1.53 uA. `signoff sim signoff/nildar_3v3.toml
loop --corner tt` gave a phase margin of 109.7 deg.

Every row that these runs cover is met at the five corners (the loop at tt only, and the trim
rows were not run here). Two figures are outside the budgets:
- The ramp at ff_hot (0.203 mA) and ff_hot_rhigh (0.569 mA) is over the 0.2 mA budget, against the
  2 mA limit. The clamp's gate-drain capacitance (3.6 pF at ff_hot_rhigh, drain 2.5 V, gate 0.3 V)
  carries the ramp's 1.8 V/us into GATE, and R_pd turns it into GATE's rise, 0.40 V at
  ff_hot_rhigh. A smaller R_pd would lower it but loses the HBM tail.
- The recovery grows with the spike's size, as in the 1.8 V macro. At ff_hot_rhigh, code 7, a
  spike of 200 V (0.98 A) recovers in 3.18 us, 300 V (1.96 A) in 3.47 us and 400 V (2.99 A) in
  3.67 us.
