## Powered recovery grows with the spike's size (spike, ff_hot_rhigh)
The specification's spike is "a 5 ns spike"; the bench sets it by its open-circuit level behind
50 ohm (130 V at the fixture's 100 pF, design review F4). After the spike GATE decays from its
peak through R_pd, so the recovery time grows with the logarithm of how hard the clamp was
fired. Hand runs of benches/spike.sp at code 4 through nildar.trimrun.simulate (schematic,
R_pd = 140 kohm, ff_hot_rhigh: ff, 105 C, res/cap high, powered at 1.98 V):

| decoupling | spike level | peak macro current | recovery |
|---|---|---|---|
| 100 pF | 130 V | 0.65 A | 2.62 us |
| 100 pF | 200 V | 1.37 A | 3.05 us |
| 100 pF | 260 V | 2.01 A | 3.29 us |
| 100 pF | 400 V | 3.53 A | 3.79 us |
| 10 nF | 350 V | 0.90 A | 2.87 us |
| 10 nF | 400 V | 1.35 A | 3.16 us |
| 10 nF | 600 V | 3.25 A | 3.72 us |

At ss_cold the same 10 nF spikes drive 0.63 A (350 V) and 3.58 A (600 V) and recover in 0.67 and
1.49 us. 130 V for 5 ns never fires the clamp at 10 nF (0.35 mA at tt), so the 10 nF row
(spike_recovery_10nf) uses 350 V, the level that drives the clamp about as hard at ss_cold as
the 100 pF row's spike does (0.63 A against 0.56 A).

What it means: the rows hold for spikes that drive the clamp up to about 1.2 A at ff, 105 C,
res high; a powered-rail event that drives it harder keeps it on for more than 3 us there.
Cause: one time constant tau_g = R_pd x C_gate serves both the HBM tail (which wants it long)
and the recovery (which wants it short), and the gate's peak sets where the decay starts.
Open (signoff/pending: spike_level); not tried yet. Directions, by hand: the 1 uA band is met
once GATE is below n V_T ln(1 + 1 uA / I_leak), about 72 mV at ff, 105 C with the clamp's
0.24 uA, so less clamp leakage lets GATE stop higher (0.05 uA: about 134 mV, tau_g x ln(134/72),
about 0.9 us earlier at tau_g = 1.4 us) at the price of drive and gate capacitance (a longer L);
a limit on GATE's peak shortens the decay's start (tau_g x ln(peak ratio)) at the price of drive
at 2 A.
