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
