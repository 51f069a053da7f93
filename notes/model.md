# The model and its agreement with the transistors

nildar/model.py predicts the macro from block runs that nildar/blocks.py makes at the sign-off's
corner (bench `model` in signoff/nildar.toml; driver and clamp extracted, detector schematic).
The figures below come from `signoff sim signoff/nildar.toml model` at the five corners of the
configuration while the model was built; CI's run of af11b0b (README) gave the same figures.

## Rail at 1.33 A: the gate is overdriven by the pulse's edge
First cut: rail = (1 + T / tau)(V_GATE(I) + Vth_f(V_GATE)) with T = 93.75 ns (the tlp deck's
100 ns between 50 % points, less half of its 12.5 ns linear rise), V_GATE from the clamp's DC
curve at the rail and Vth_f from the follower's DC curve with R_pd as its load. It reads 3.3 % high
at tt and 6.2 % high at ss_cold_rlow, within the 10 % of model_agreement at every corner, and
always high.

Cause, from a trace of the extracted tlp at tt (code 4): the edge lifts TRIG to 2.28 V and GATE
to 1.48 V at 10 ns; the clamp then pulls the rail back, and the follower, which can only pull
GATE up, is off for the rest of the pulse while R_pd lets GATE down slowly (1.439 V at 15 ns,
1.422 V at 100 ns against ground). At 100 ns GATE is where the current needs it (1.317 V against
the die's VSS, the model's 1.313 V), but TRIG is 1.800 V against the model's 1.935 V: the
follower's V_GS is 0.48 V, below the 0.62 V it needs to carry R_pd's current at DC. The model's
TRIG, and so its rail, is high by what the edge left on GATE. Left as is: the error is
conservative and within the row at every corner. A model of the edge (GATE charged to the edge's
peak less Vth_f, then R_pd's decay) would close most of it.

Found on the way: the tlp bench's printed vgate_100ns_v and vtrig_100ns_v were against the bench
ground, which sits about 0.1 V below the die's VSS at 1.36 A (bond wire and pad). They now read
against vss_die; they feed no row.

## Ramp current: the drain couples into GATE
The first cut took GATE from the follower's DC curve at TRIG's peak, tau S (1 - exp(-t_r / tau)).
It read 0.0087 mA at tt against the transistors' 0.0105 and 0.011 mA at ff_hot_rhigh against
0.0312 (three times low): at ff, 105 C the clamp's sub-threshold current is what counts, and it
follows GATE within tens of millivolts. The rising drain couples 1.64 pF of C_GD (measured) into
GATE, whose R_pd turns C_GD S into 0.23 V at 0.99 V/us. Adding that voltage to the follower's
read 0.16 mA at ff_hot_rhigh, five times high: with GATE lifted, the follower's own V_GS falls and
its current all but stops, so the two do not add. Fix: GATE where the currents balance,
I_f(V_TRIG, V_GATE) + C_GD S (1 - exp(-t_r / tau_g)) = V_GATE / R_pd, with I_f from a run of the
driver with GATE held (TRIG 0 to 0.6 V, 1.98 V). Model against transistors, at the picked code:
tt 0.0090 against 0.0105 mA, ff_hot 0.0162 against 0.0176 mA, ff_hot_rhigh 0.0254 against
0.0312 mA.

## tau at the corner, not at nominal
The first run of the command gave the detector's R(code) with the kit's nominal res and cap
sections only (the trim view's centre), and compared the model's tau with the tester's at the
corner: 22 to 31 % apart at the res/cap corners, and the rail at ss_cold 11.6 % off. The block
run now also keeps the corner's own sections; tau(4) at 27 C reads within 1 % of the tester's
tau on TRIG at every corner.

## The trim view
tau after trim over res x cap between the kit's low and high sections (161 x 161 dies, and the
dies either side of every code boundary), the fit's error of -2, 0 and +2 %, three sigma of the
chain's mismatch of either sign, at -40, 27 and 105 C: 11.17 to 11.20 % worst at the five corners
(row model_trim, 15 %). The worst die at tt: res x cap 1.238 of nominal, 105 C, code 6, fit -2 %,
+3 sigma, as design review G2 predicted (+11.6 % at 105 C for 1.245). The Monte Carlo of 20000
dies (res and cap uniform over the sections, fit uniform within 2 %, each of the 17 unit segments
drawn with the 0.84 % that the spread run measures) gives mean + 3 sigma of 9.85 to 10.04 %.
Before trim, tau at code 4 spreads 32.6 to 36.7 % from 300 ns over the same range. What the trim
view leaves out: the switches' Ron mismatch (0.46 % of an 80 ohm Ron, against Ru of 6.2 kohm),
a tempco that differs from die to die, and MIM mismatch (the trim absorbs C_rc's value).

## With M_d: R_pd read through the diode
With M_d in the driver (notes/spike-level.md), the first model run gave tau_g = 188 ns at tt and
a ramp current of 0.063 mA at ff_hot_rhigh, twice the transistors'. Cause: the block run read R_pd
as GATE's DC conductance with TRIG at VSS and GATE at 0.5 V, and read GATE's capacitance the same
way; M_d then conducts from GATE into TRIG, so "R_pd" read 26 kohm. Fix: both runs hold TRIG at
GATE's DC level, so that M_f and M_d are off (R_pd 140.2 kohm, tau_g 1.01 us at tt). The on-time
now integrates GATE's node equation with the driver's measured net current into GATE (M_f's, less
R_pd's and M_d's), tabled against TRIG at a held 2.5 V rail: with M_d it follows the code (1.21 us
at code 0, 0.99 us at code 4, 0.80 us at code 7, tt), where R_pd alone gave 1.53 us at every code.
The ramp's balance uses the same kind of table at 1.98 V.

CI's run of dccf24f (README): model_agreement 2.84 to 5.62 % (the model high at every corner, as
before M_d); ramp, model against transistors, 0.0090 / 0.0105 mA at tt, 0.0162 / 0.0176 at ff_hot,
0.0254 / 0.0312 at ff_hot_rhigh; tau(4) at 27 C within 1 % of the tester's at every corner;
model_trim 11.17 to 11.20 %, model_trim_3sigma 9.87 to 10.03 %.

## Rail at 1.33 A on the variant: charge on TRIG that VDD does not couple
The same equation read the variant's rail low at every corner, 4.6 to 9.1 % (first column of the
table below), where the 1.8 V model reads high. The variant's bench is `signoff sim
signoff/nildar_3v3.toml model` with all three cells extracted, so its figure is the extracted one.

Where the error sits, from the tlp run inside that bench at tt (code 5, extracted), rerun with its
rail, TRIG and GATE written against the die's VSS:

| time (ns) | rail (V) | TRIG (V) | GATE (V) |
|---|---|---|---|
| 13.5, end of the edge | 3.481 | 2.991 | 1.792 |
| 20 | 3.360 | 2.819 | 1.809 |
| 50 | 3.558 | 2.704 | 1.799 |
| 100 | 3.968 | 2.607 | 1.780 |

The rail peaks at 3.976 V at 101 ns. The model put GATE at 1.793 V, within 13 mV of the run, so the
clamp's curve with its drain's effect at L 0.5 um, C_h, R_pd and the follower's charging of GATE
over the edge do not carry the error, and neither does the follower's body effect, which its DC
curve holds. The model's TRIG (2.803 V) is 0.20 V above the run's, the 1.8 V macro's overdriven
gate again, which alone would make the model read high. What is missing lies between TRIG and the
rail: the rail stands 1.37 V above TRIG at 100 ns, where (T / tau) V_TRIG allows 0.86 V, and at
the end of the edge TRIG holds only 0.86 of the rail.

The equation counts all of TRIG's capacitance as coupled from VDD. TRIG's node is
C_TRIG dV_T/dt = C_VT dV/dt - V_T / R, with C_VT the part from VDD. From an unpowered start the
rail is V = V_T C_TRIG / C_VT + (1 / (R C_VT)) x the integral of V_T dt, so with V_T held over T

    rail = (1 + T / tau_p) (V_GATE + Vth_f) / k,   k = C_VT / C_TRIG,   tau_p = R(code) C_TRIG

at the plateau's TRIG and GATE. The block run `coupling` (nildar/blocks.py) reads C_VT and C_TRIG
on the detector with the driver on TRIG, straps at code 4, VDD 1 V above TRIG and GATE held, AC at
530 kHz, over a table of TRIG and GATE levels. Hand runs of the same deck at tt, on the extracted
cells of the two model benches, at each model's TRIG and GATE, split it:

| macro | TRIG, GATE (V) | detector alone: C_VT / C_TRIG (pF), k | with the driver: C_VT / C_TRIG (pF), k |
|---|---|---|---|
| nildar_3v3 | 2.769, 1.772 | 6.647 / 6.978, 0.953 | 6.786 / 7.584, 0.895 |
| nildar | 1.927, 1.310 | 3.810 / 3.828, 0.995 | 3.832 / 3.931, 0.975 |

On the variant, C_rc's n-well and the chain put 0.33 pF of TRIG on VSS, and the follower M_f
(400 / 0.5 um of thick oxide, on at 1 V of gate to source) adds 0.61 pF, of which only 0.14 pF
comes from VDD. The 1.8 V detector's MIM carries TRIG on its top plate and its 80 / 0.15 um
follower is smaller, so 1 / k is 1.027 there against 1.116 on the variant (the model benches at tt). A transient of the
same cells shows the edge: VDD stepped 0 to 3.48 V in 12.5 ns with GATE ramped to 1.772 V and held,
TRIG ends the edge at 0.898 of the step on the variant's detector alone and 0.871 with its driver
(the macro's tlp run: 0.859); the 1.8 V cells, stepped to 2.6 V, give 0.976 and 0.961.

Fed the run's own TRIG at 100 ns, the equation gives the variant's rail 3.44 V without the term and
3.84 V with it, against 3.968 V; the 1.8 V macro's, with TRIG at 1.788 V, 2.36 V and 2.41 V against
2.46 V. The rest is TRIG's decay over the plateau, whose mean lies above its final value.

`signoff sim signoff/nildar_3v3.toml model` and `signoff sim signoff/nildar.toml model`, each
corner alone, with the term (model_agreement, 10 %); the first column is the equation without it,
from the same block runs:

| macro | corner | code | model without k (V) | k | model (V) | extracted (V) | rail_err_pct |
|---|---|---|---|---|---|---|---|
| nildar_3v3 | tt | 5 | 3.702 (-6.9 %) | 0.896 | 4.105 | 3.976 | 3.24 |
| nildar_3v3 | ss_cold | 6 | 3.916 (-4.6 %) | 0.896 | 4.337 | 4.105 | 5.64 |
| nildar_3v3 | ff_hot | 3 | 3.534 (-9.1 %) | 0.898 | 3.911 | 3.887 | 0.61 |
| nildar_3v3 | ff_hot_rhigh | 6 | 3.427 (-7.9 %) | 0.898 | 3.791 | 3.720 | 1.91 |
| nildar_3v3 | ss_cold_rlow | 2 | 4.038 (-6.4 %) | 0.895 | 4.471 | 4.314 | 3.64 |
| nildar | tt | 5 | 2.547 (+3.5 %) | 0.974 | 2.606 | 2.462 | 5.86 |
| nildar | ss_cold | 7 | 2.658 (+4.6 %) | 0.976 | 2.713 | 2.540 | 6.84 |
| nildar | ff_hot | 1 | 2.480 (+4.1 %) | 0.972 | 2.538 | 2.382 | 6.55 |
| nildar | ff_hot_rhigh | 7 | 2.344 (+4.1 %) | 0.977 | 2.389 | 2.252 | 6.11 |
| nildar | ss_cold_rlow | 1 | 2.821 (+4.9 %) | 0.971 | 2.892 | 2.689 | 7.52 |

Both macros now read high at every corner, by the overdriven gate of the first section, and the
1.8 V macro's margin to its 10 % is smaller (2.5 % at ss_cold_rlow). tau(4) at 27 C, the on-times,
the ramp and the trim view do not use the term and did not move (model_trim 10.15 to 10.16 % on
the variant, 11.14 to 11.18 % on the 1.8 V macro). The variant's die rail leaves its drawn bus out
(notes/bus-resistance-3v3.md gives it), so its rail_model_die_v equals rail_model_v.
