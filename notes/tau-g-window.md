# The gate hold time tau_g = R_pd x C_gate: its window from both ends

First cut: R_pd = 120 kohm of res_high_po 0.35 um (driver.sch); with the clamp's gate capacitance
near threshold, estimated at about 8 pF for 6000 um of M_c (an estimate, not simulated on its own),
tau_g is about 1 us nominal, at the top of the architecture's budget of about 0.9 us (F6).
Figures are from the schematic at code 4, run `signoff run signoff/nildar.toml` (report
build/signoff/nildar/report.json; bench logs under build/signoff/nildar/spec/hbm and spike).

## The HBM end (slow, cold): the gate must still hold the clamp in the discharge's tail
The 2 kV HBM current decays with 150 ns. Once GATE falls to about the clamp's threshold the
clamp stops sinking the tail and the rail climbs as the rest of the charge shares onto the
decoupling.

| corner | GATE at 600 ns (V) | GATE at 900 ns (V) | rail at 900 ns (V) | rail_max_v over 1 us (V) | over 4 us (V) |
|---|---|---|---|---|---|
| tt | 0.717 | 0.597 | 1.84 | 2.694 | 2.694 |
| ss_cold | 0.755 | 0.647 | 2.16 | 2.748 | 2.748 |
| ss_cold_rlow (crossing) | 0.729 | 0.609 | 3.32 | 3.546 | 4.035 |
| ff_hot | 0.673 | 0.533 | 1.43 | 2.656 | 2.656 |
| ff_hot_rhigh (crossing) | 0.692 | 0.561 | 0.52 | 2.643 | 2.643 |

At the locked corners the peak is the 1 ns edge itself. At ss with low resistance and
capacitance, R_pd is about 25% lower than at ss_cold (the kit's low and high res_high_po sheet
resistance, 277 against 370 ohm/sq) and GATE at 900 ns is 38 mV lower than at ss_cold: the clamp has let go while 1.5 mA of the discharge is still flowing (i_end_ma at 1 us),
and the rail is still rising at the end of the specification's 1 us window (3.55 V, over the
architecture's 3.5 V budget, 0.45 V under the 4.0 V limit). Observed for 4 us (the project's
stretch row hbm_rail_4us) it settles at 4.03 V after about 1.5 us: over 4.0 V outside the
window. hbm_rail is met; hbm_rail_4us is missed and stands in signoff/pending.

## The recovery end (fast, hot): the gate must let go within 3 us on a powered rail
Powered at 1.98 V and fired by the spike, "within 1 uA of the pre-spike current" means GATE
back within a few tens of mV of rest against the clamp's leakage (0.24 uA at ff, 105 C).

| corner | spike ipeak_a (A) | recovery_us (us) | ipre_ua (uA) |
|---|---|---|---|
| tt | 0.604 | 0.954 | 0.005 |
| ss_cold | 0.565 | 0.562 | 0.002 |
| ff_hot | 0.647 | 1.726 | 0.241 |
| ff_hot_rhigh (crossing) | 0.653 | 2.264 | 0.241 |
| ss_cold_rlow (crossing) | 0.553 | 0.447 | 0.002 |

The high-resistance crossing adds 0.54 us at ff, 105 C: 2.26 us against the 3.0 us limit.

## The window
R_pd follows the resistor corner at both ends: longer at high resistance (slower recovery),
shorter at low (earlier release in the HBM tail). At code 4 the two crossings leave room at
the recovery end (0.74 us) but not at the HBM end past 1 us. Lengthening tau_g by itself
spends the recovery end. The fix planned with the trim procedure: R_pd in segments switched
by the same TRIM code as the detector, so that the trimmed die takes out the resistor corner
from tau_g as it does from tau (at ss_cold_rlow the trimmed code raises both R). Until then
the HBM rows run at code 4, which is the untrimmed worst case for this end.
