# First-cut sizing of the 3.3 V clamp M_c (nildar_3v3_clamp)

M_c of nildar_3v3 is one nfet_g5v0d10v5 instance of 240 fingers of 50/0.5 um (12000 um), drain on
VDD, gate on GATE, source and body on VSS (xschem/nildar_3v3_clamp.sch). Every figure below is from a
schematic hand run in build/h_clamp3v3/ (not committed), ngspice-45 with the kit's compatibility
settings (benches/.spiceinit), one thread. The real detector and driver were not used. Where a run
needs them, they are stand-ins: an ideal 3.6 pF from VDD to TRIG, an ideal resistor from TRIG to
VSS, a follower nfet_g5v0d10v5 100/0.5 um (drain VDD, gate TRIG, source GATE, body VSS) and an ideal
R_pd, inside benches/fixture.spice. No sign-off run, extraction or layout was made.

## The equation
The rail equation of notes/clamp-sizing.md holds for the thick oxide unchanged:

    rail = (1 + T / tau) x (V_GATE + Vth_f(V_GATE)),  T = 100 ns

V_GATE is the gate voltage at which the array sinks the TLP current with its drain at the rail
(`char.py`, a DC sweep of one 100/0.5 um device at drain 3.0 to 6.0 V, solved by iteration in
`rail_eq.py`). Vth_f is TRIG minus GATE for the stand-in follower with 150 kohm on its source, from
a DC sweep at the same corner (drain at 4.5 V, body on VSS, so the threshold carries the body effect
of V_GATE). The devices are at ss and -40 C, tt and 27 C, or ff and 105 C. tau is the 1.8 V
detector's figure at code 4 for each corner (notes/clamp-sizing.md), which the 3.3 V detector is to
repeat around 300 ns.

A rail under 3.0 V reads the array's current at 3.0 V, which touches only rails that bind nothing.
Peak rail by the equation (V), 1.33 A / 2.0 A:

| width (um) | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| 6000 | 4.76 / 5.61 | 4.68 / 5.44 | 4.96 / 5.91 | 5.22 / 5.91 | 4.44 / 5.45 |
| 9000 | 4.06 / 4.76 | 4.07 / 4.68 | 4.13 / 4.96 | 4.62 / 5.23 | 3.67 / 4.44 |
| 12000 | 3.69 / 4.25 | 3.74 / 4.23 | 3.68 / 4.35 | 4.26 / 4.78 | 3.26 / 3.87 |
| 15000 | 3.45 / 3.92 | 3.54 / 3.95 | 3.39 / 3.96 | 4.04 / 4.48 | 3.01 / 3.51 |
| 18000 | 3.29 / 3.69 | 3.40 / 3.75 | 3.20 / 3.68 | 3.88 / 4.27 | 2.82 / 3.27 |
| 24000 | 3.08 / 3.39 | 3.22 / 3.49 | 2.93 / 3.32 | 3.68 / 3.98 | 2.58 / 2.94 |

The terms at 12000 um:

| corner | tau (ns) | V_GATE at 1.33 A (V) | Vth_f (V) | rail (V) | V_GATE at 2.0 A (V) | Vth_f (V) | rail (V) |
|---|---|---|---|---|---|---|---|
| tt | 298 | 1.769 | 0.992 | 3.69 | 2.128 | 1.053 | 4.25 |
| ss_cold | 364 | 1.780 | 1.159 | 3.74 | 2.108 | 1.212 | 4.23 |
| ff_hot | 239 | 1.781 | 0.813 | 3.68 | 2.185 | 0.885 | 4.35 |
| ss_cold_rlow | 216 | 1.760 | 1.155 | 4.26 | 2.066 | 1.205 | 4.78 |
| ff_hot_rhigh | 404 | 1.798 | 0.816 | 3.26 | 2.211 | 0.890 | 3.87 |

At this gate drive the thick oxide's current hardly moves with the corner, so V_GATE is almost the
same everywhere and the corners differ through Vth_f and tau. The worst corner is ss_cold_rlow, as
for the 1.8 V clamp, because the body-effected follower threshold is largest there and tau shortest.

## The pick: 240 fingers of 50/0.5 um
12000 um is the narrowest width in the table that meets both budgets at the worst corner with
room. It gives 4.26 V at 1.33 A (0.24 V under the 4.5 V budget, 1.74 V under the 6.0 V limit)
and 4.78 V at 2.0 A (5.5 V budget). 9000 um misses the 1.33 A budget (4.62 V). 15000 um buys
0.22 V for 25 % more gate charge, which the driver pays in R_pd and follower width.

A 50 um finger lies in the model's widest bin at this length (nhv_model.7 of the kit's
continuous/models_fet.spice: W 20 to 1010 um, L 0.5 to 0.6 um). 240 devices stay under the 300 of
the 1.8 V clamp. ad, as, pd and ps are one finger's half of the 0.30 um source and drain strips it
shares with its neighbours (ad = as = 50 x 0.15 um2, pd = ps = 50 + 0.30 um), as in clamp.sch, with
nrd = nrs = 0.30 / 50. The kit's Magic generator places a g5v0d10v5 contact 0.145 um from each gate
(a 0.29 um strip), and the drawing must set these figures to the strip it draws. As in clamp.sch the
fingers are one instance with mult = m = 240, so they share one mismatch draw.

## TLP hand runs with stand-ins
`tlp.py`, the stimulus of benches/tlp.sp with the line charged to 50 ohm x itlp + 6.0 V, and
build/netlist/nildar_3v3_clamp.spice. At tt the stand-in is 82 kohm (tau about 295 ns) and R_pd
150 kohm, 27 C. At ss_cold_rlow the models are the kit's section files composed for fet ss,
res low and cap low (they move the fixture's pad metal and decoupling), at -40 C, with 59.4 kohm
for a tau of 216 ns and R_pd at 0.83 of its value. R_pd of 70 kohm (58.1 kohm at ss_cold_rlow)
is a second case, about what a tau_g of 1.1 us needs with this gate.

| corner | R_pd (kohm) | itlp (A) | plateau current (A) | rail_peak_v (V) | V_GATE at 100 ns (V) | V_TRIG at 100 ns (V) |
|---|---|---|---|---|---|---|
| tt | 150 | 1.33 | 1.380 | 3.308 | 1.822 | 2.406 |
| ss_cold_rlow | 124.5 | 1.33 | 1.376 | 3.589 | 1.820 | 2.337 |
| tt | 150 | 2.0 | 2.039 | 3.789 | 2.187 | 2.760 |
| ss_cold_rlow | 124.5 | 2.0 | 2.035 | 4.041 | 2.153 | 2.635 |
| tt | 70 | 1.33 | 1.376 | 3.552 | 1.810 | 2.614 |
| ss_cold_rlow | 58.1 | 1.33 | 1.370 | 3.926 | 1.806 | 2.610 |
| tt | 70 | 2.0 | 2.034 | 4.078 | 2.172 | 3.007 |
| ss_cold_rlow | 58.1 | 2.0 | 2.029 | 4.414 | 2.131 | 2.936 |

Every run meets its budget. The equation reads high, by 0.33 V to 0.74 V at ss_cold_rlow. The edge
charges GATE to about 1.83 V at 14 ns, and through the plateau TRIG minus GATE stays at 0.5 to 0.8
V, below Vth_f, so the follower carries little of GATE's current. GATE is held instead by its own
charge and by the rising rail through the clamp's C_gd (3.5 pF with the gate at VSS, 13 to 27 uA at
the plateau's slope). A lower R_pd lets GATE sag further and brings the run towards the equation, so
the equation stays the sizing bound.

## Leakage and length
`leak_cap.py`, the array alone at Vgs 0, read from a transient:

| condition | leakage |
|---|---|
| ff, 105 C, Vds 3.63 V | 1.451 uA |
| tt, 27 C, Vds 3.3 V | 8.45 nA |
| ss, -40 C, Vds 3.0 V | 0.72 nA |

Both rows hold at L = 0.5 um: the stretch row allows 5 uA for the macro and standby 1 uA. A longer L
saves little at equal drive (`lsweep.py`, one 100 um device, leakage at ff, 105 C, 3.63 V and
current at ss, -40 C, Vgs 1.8 V, Vds 4.0 V):

| L (um) | leakage (pA/um) | drive (uA/um) | width for equal drive (um) | array leakage (uA) | gate charge over 3.5 V (pF) |
|---|---|---|---|---|---|
| 0.5 | 121 | 114 | 12000 | 1.45 | 16.7 |
| 0.6 | 81 | 86 | 16000 | 1.30 | 25.7 |
| 0.8 | 27 | 66 | 21000 | 0.57 | 42.7 |
| 1.0 | 16 | 54 | 25200 | 0.40 | 61.0 |

The array leakage and gate charge are runs of each array (`lwhatif.py`). The leakage does not force
a longer length, so L is 0.5 um. At ff, 105 C the recovery row's 1 uA band is narrow against 1.45 uA
of leakage: by hand, with a subthreshold slope factor of about 1.4, GATE must be within about 25 mV
of rest, which the driver's recovery must reach.

## Gate and drain capacitance (tt, 27 C)
`leak_cap.py`, the array driven by a 1 us linear ramp:

| quantity | value |
|---|---|
| gate charge over 0 to 3.5 V, divided by 3.5 V, drain at 3.3 V | 16.71 pF (58.5 pC) |
| the same, drain at VSS | 19.26 pF (67.4 pC) |
| C_gate at GATE 0.5 V / 1.5 V, drain at 3.3 V | 15.10 pF / 17.26 pF |
| C_gd, gate at VSS, charge over drain 0 to 3.63 V | 3.49 pF |
| drain junction, charge over 0 to 3.63 V | 1.08 pF (1.48 pF at 0 V, 0.91 pF at 3.3 V) |
| drain total, gate and source at VSS, 0 to 3.63 V | 4.83 pF |

The junction is the drain total less that of the same array with zero junction areas (3.75 pF).
tau_g = R_pd x 16.7 pF, so a tau_g of 1.1 us needs about 66 kohm.

## The ramp couples through C_gd
A 0 to 3.63 V ramp of 2 us drives 3.49 pF x 1.8 V/us = 6.3 uA into GATE through C_gd, so GATE
rises by R_pd x 6.3 uA, that is tau_g x (C_gd / C_gate) x dV/dt, whatever the width. C_gd /
C_gate is 0.21 at L = 0.5 um, and the ramp is about twice as steep as the 1.8 V macro's.
`ramp.py`, the stimulus of benches/ramp.sp with the stand-ins (82 kohm, trimmed tau about
295 ns), the clamp's width as above, R_pd scaled by 1.19 at ff_hot_rhigh (ff, 105 C, res and
cap high):

| corner | L (um), width (um) | R_pd (kohm) | peak macro current (mA) | GATE peak (V) | TRIG peak (V) |
|---|---|---|---|---|---|
| tt | 0.5, 12000 | 150 | 0.427 | 0.584 | 0.540 |
| ff_hot_rhigh | 0.5, 12000 | 178.5 | 11.52 | 0.615 | 0.536 |
| tt | 0.5, 12000 | 70 | 0.026 | 0.389 | 0.540 |
| ff_hot (R_pd not scaled) | 0.5, 12000 | 70 | 0.525 | 0.397 | 0.540 |
| ff_hot_rhigh | 0.5, 12000 | 83.3 | 1.007 | 0.442 | 0.539 |
| ff_hot_rhigh | 0.6, 16000 | 54.1 | 0.322 | 0.389 | 0.540 |
| ff_hot_rhigh | 0.8, 21000 | 32.6 | 0.068 | 0.316 | 0.540 |
| ff_hot_rhigh | 1.0, 25200 | 22.8 | 0.055 | 0.271 | 0.540 |

The last four rows hold tau_g at about 1.17 us at tt. GATE rises above TRIG, so the current comes
from C_gd and not through the follower. At L = 0.5 um and a tau_g of 1.17 us the ramp meets its 2 mA
limit at ff, 105 C but not its 0.2 mA budget. The remedies are outside this cell or cost gate
charge: a shorter tau_g, the architecture's hold capacitor on GATE (which divides C_gd's share), or
L = 0.8 um at 2.6 times the gate charge. A TLP run of the L = 0.8 um array at ss_cold_rlow with R_pd
27.4 kohm x 0.83 read 4.251 V at 1.33 A, so that array would need more width again.

## HBM, a check of the edge
With R_pd 70 kohm the stand-ins' 2 kV HBM (benches/hbm.sp stimulus, observed 4 us) reads
4.872 V at tt and 4.918 V at ss_cold_rlow. The peak is at 2.0 ns, on the edge, before GATE has
risen (GATE peaks at 1.93 V at 2.4 ns), so it depends on the follower and the decoupling more
than on M_c. GATE at 900 ns is 0.738 V and 0.850 V.

## Gate oxide at 2.0 A
In the 2.0 A hand runs GATE peaks at 2.20 V on the edge (tt) and sits at 2.13 to 2.19 V at
100 ns. The drain is at the rail, at most 4.041 V with R_pd 150 kohm and 4.414 V with 70 kohm,
4.78 V by the equation, so the gate to drain voltage is at most 2.3 V in the runs and 2.7 V by
the equation. The device's name rates it for a 5.0 V gate and a 10.5 V drain. These are DC
operating figures, and no kit file on this machine gives a pulse rating. At the 6.0 V limit
GATE sits a follower threshold (0.8 to 1.2 V) below TRIG, and TRIG cannot exceed the rail, so
Vgs stays near 5 V or below.

## With the other two leaves, at code 4
`macro.py` runs nildar_3v3 from copies of the three leaves' netlists as they stood during this
work (build/h_clamp3v3/macro/: the driver with M_f 200/0.5 um and R_pd of 82 um of
res_high_po_0p35, the detector with two pfet_g5v0d10v5 gate capacitors), in the fixture, with the
straps at code 4 unless a line says otherwise. These are schematic hand runs, not the trimmed
runs of the sign-off.

| bench | corner | figure | value | limit | budget |
|---|---|---|---|---|---|
| tlp 1.33 A | tt | rail_peak_v | 3.826 V | 6.0 V | 4.5 V |
| tlp 2.0 A | tt | rail_peak_v | 4.359 V | 6.0 V | 5.5 V |
| tlp 1.33 A | ss_cold_rlow | rail_peak_v | 4.113 V | 6.0 V | 4.5 V |
| tlp 2.0 A | ss_cold_rlow | rail_peak_v | 4.595 V | 6.0 V | 5.5 V |
| ramp 0 to 3.63 V | tt | peak macro current | 0.040 mA | 2 mA | 0.2 mA |
| ramp 0 to 3.63 V | ff_hot_rhigh | peak macro current | 2.096 mA | 2 mA | 0.2 mA |
| ramp 0 to 3.63 V, code 7 | ff_hot_rhigh | peak macro current | 2.057 mA | 2 mA | 0.2 mA |
| standby 3.3 V | tt | idd_ua | 0.0086 uA | 1 uA | |

At tt every figure meets its budget. At ff_hot_rhigh the ramp misses its limit at code 4 and at code
7, the shortest tau (the 1.8 V macro trims that corner to code 7). GATE reaches 0.49 V while TRIG is
at 0.47 V (code 7), so the clamp's C_gd lifts GATE through R_pd, as the stand-in runs above show.
The driver's R_pd of 82 kohm gives a tau_g of about 1.37 us with this gate's 16.7 pF (1.24 us with
the 15.1 pF at 0.5 V), against the 11 pF that its schematic states.
