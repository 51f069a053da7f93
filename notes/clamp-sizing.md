# First-cut sizing of the clamp M_c

All figures below are from the schematic (no layout is drawn yet), straps at the as-drawn code 4,
from the run `signoff run signoff/nildar.toml` (report build/signoff/nildar/report.json; the tlp,
rc_tau and standby benches' logs under build/signoff/nildar/spec/), unless a line names a hand run.

## The equation
During a 1.33 A TLP plateau of T = 100 ns the clamp must hold V_GATE, the gate voltage at which
6000 um of M_c sinks 1.33 A. The follower puts GATE a body-effected threshold Vth_f below TRIG,
so TRIG must sit at V_GATE + Vth_f. TRIG decays towards VSS with tau = R_rc x C_trig; to hold it
the rail must rise at V_TRIG / tau, so over the plateau it climbs by V_TRIG x T / tau:

    rail = (1 + T / tau) x (V_GATE + Vth_f(V_GATE))

The hardest corner is slow and cold: least gate drive (largest V_GATE), the largest threshold
with body effect, and, with low resistance and capacitance, the shortest tau. The design review's
estimate (F8) was 4.5 V at 2000 um, 3.8 V at 3000 um, 3.4 V at 4000 um, and about 3.0 V at
6000 um, the architecture's budget for the worst corner.

## The first cut: 1200 fingers of W = 5 um, L = 0.18 um (6000 um)
Read at 100 ns into the plateau, with tau from the rc_tau bench (direct step on the detector):

| corner | tau (ns) | V_GATE (V) | V_TRIG (V) | Vth_f (V) | (1+T/tau) x V_TRIG (V) | rail_peak_v (V) |
|---|---|---|---|---|---|---|
| tt | 298.3 | 1.434 | 1.967 | 0.533 | 2.63 | 2.527 |
| ss_cold | 364.5 | 1.412 | 2.092 | 0.680 | 2.67 | 2.569 |
| ff_hot | 239.3 | 1.457 | 1.825 | 0.368 | 2.59 | 2.494 |
| ss_cold_rlow (crossing) | 216.2 | 1.384 | 1.960 | 0.577 | 2.87 | 2.806 |
| ff_hot_rhigh (crossing) | 403.5 | 1.486 | 1.923 | 0.437 | 2.40 | 2.275 |

The equation reads 3-5% above the simulated peak: the rail starts the plateau a little below
V_TRIG, since C_trig couples slightly less than the whole edge onto TRIG. Worst corner:
2.81 V at ss_cold_rlow, inside the 3.0 V budget and 1.19 V under the 4.0 V limit. At 2.0 A
(stretch row tlp_2a) the worst is 3.06 V, also at ss_cold_rlow.

## Why L = 0.18 um and 5 um fingers
- Leakage sets the recovery end of the tau_g window (notes/tau-g-window.md). A hand run of
  6000 um at ff, 105 C, Vds 1.98 V, Vgs 0 (the ff_hot header, `op`): L = 0.15 um leaks
  1.23 uA, L = 0.18 um 0.24 uA. The CI run's leak_hot row reads 0.241 uA for the whole macro.
  The 0.03 um of length costs little drive: the TLP rows above meet with room.
- 5 um fingers are what the layout will draw; each is one kit device of its own width, so the
  kit's model bins and junction figures are those of a drawn finger. ad/as/pd/ps are those of
  one finger's half of the 0.29 um source and drain strips it shares with its neighbours in the
  drawn array (ad = as = 5 x 0.145 um2, pd = ps = 5 + 0.29 um), as clamp.sch states.
- The fingers are one instance with mult = 1200: they share one mismatch draw, which
  overstates the array's mismatch (each finger would vary apart). The clamp's rows do not
  depend on finger-to-finger matching; the drawn array with its guard ring comes with layout.

## After trim (R_pd 140 kohm, straps per die, tlp 10 ns 10-90 % rise)
`signoff run signoff/nildar.toml` of the trimmed tree (schematic; the worse of the picked code and
code 4): rail_peak_v 2.486 V (tt), 2.585 V (ss_cold, V_GATE 1.411 V, V_TRIG 1.968 V at 100 ns),
2.444 V (ff_hot), 2.302 V (ff_hot_rhigh), 2.743 V (ss_cold_rlow); at 2.0 A 3.000 V worst
(ss_cold_rlow). The sizing holds; the drawn bus has still to be added (pending: layout).

## The drawn cut: 300 fingers of W = 20 um (6000 um)
The drawn clamp (layout/draw.tcl) is one row of 300 fingers of 20/0.18 um, 0.30 um strips, so
ad = as = 20 x 0.15 um2 and pd = ps = 20 + 0.30 um a finger, as clamp.sch now states and as the
extraction gives. The width and length are unchanged. The sign-off simulates the extracted driver
and clamp in every bench (C only), each finger its own device with its own mismatch draw; 300
fingers against 1200 keep CI's time: one ngspice thread at tt, an HBM run over 4 us takes 28 s,
over 1 us 8 s, a TLP run 4 s, the tester record 5 s (runs of `signoff sim signoff/nildar.toml
hbm --corner tt` and `tlp`, and notes/tester-numerical-ringing.md). The drawn cells have no
estimated wire loads; the extraction gives theirs.

Peak rail at 1.33 A TLP on the extracted driver and clamp, the detector's schematic, after trim
(worse of the picked code and code 4), CI's `signoff run signoff/nildar.toml`: 2.451 V (tt),
2.541 V (ss_cold), 2.389 V (ff_hot), 2.256 V (ff_hot_rhigh), 2.693 V (ss_cold_rlow); at 2.0 A
2.947 V worst (ss_cold_rlow). The drawn core alone at code 4 (nildar_core, core_tlp_peak): 2.451 V
at tt, 2.497 V at ss_cold, 2.389 V at ff_hot. The drawn bus adds at most 24 mV at 1.33 A and
36 mV at 2.0 A, VDD and VSS together (notes/bus-resistance.md), which no run carries.
