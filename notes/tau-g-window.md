# The gate hold time tau_g = R_pd x C_gate: its window from both ends

R_pd is one untrimmed res_high_po resistor (xschem/nildar_driver.sch). The trim sets R_rc x C_mim, while
tau_g is R_pd x C_gate, so a trimmed R_pd would trade the resistor's spread for the MIM's (design
review G1); R_pd's own spread (x0.83 at res low to x1.19 at res high, with temperature) must fit
between the HBM tail and the powered recovery.

## First cut, R_pd = 120 kohm (L = 120 um of 0.35 um res_high_po): the tail was lost
Schematic, code 4, `signoff run signoff/nildar.toml` of the first cut: over the specification's
1 us the HBM rail was met everywhere (3.546 V worst, ss_cold_rlow), but at ss with res/cap low
GATE had fallen to 0.609 V at 900 ns while 1.5 mA of the discharge still flowed, and observed
for 4 us the rail settled at 4.035 V after about 1.5 us. Powered recovery was 2.264 us worst
(ff_hot_rhigh).

## Sizing
What-if runs of the first cut with R_pd scaled (hbm over 4 us at ss_cold_rlow / spike recovery at
ff_hot_rhigh): x1.00 4.03 V / 2.26 us; x1.15 3.41 V / 2.59 us; x1.30 2.90 V / 2.91 us. The
budgets are 3.5 V and 2.7 us, so R_pd is x1.167: L = 140 um, 140.4 kohm at tt, 27 C, 1 V
(an op run of the kit's res_high_po_0p35; L = 120 um reads 120.4 kohm).

## R_pd = 140 kohm, after trim
Schematic, `signoff run signoff/nildar.toml` (trimmed runs through nildar.trimrun; each die's
code from the tester trace):

| corner | code | GATE at 900 ns (V) | rail at 900 ns (V) | rail over 4 us (V) | spike recovery, worse of code and 4 (us) |
|---|---|---|---|---|---|
| tt | 4 | 0.610 | 1.34 | 2.694 | 1.094 |
| ss_cold | 7 | 0.663 | 1.67 | 2.746 | 0.636 |
| ff_hot | 0 | 0.547 | 0.93 | 2.656 | 1.996 |
| ff_hot_rhigh | 7 | 0.577 | 0.18 | 2.645 | 2.629 |
| ss_cold_rlow | 0 | 0.631 | 2.70 | 3.344 | 0.499 |

Both ends are inside their budgets: the rail over the whole discharge is 3.344 V worst (3.5 V
budget, 4.0 V limit), the recovery 2.629 us worst (2.7 us budget, 3.0 us limit). The hand
crossings (notes/crossings.md) read 3.286 V at ss, -40 C, res low with cap high and 2.638 us at
ff, 105 C, res high with cap low. The window is narrow at the recovery end; the recovery also
grows with the spike's size (notes/spike-level.md).

## Drawn and extracted (driver and clamp), after trim
CI's `signoff run signoff/nildar.toml`, driver and clamp extracted (C only, no estimated wire
loads), the detector's schematic:

| corner | code | GATE at 900 ns (V) | rail at 900 ns (V) | rail over 4 us (V) | spike recovery, worse of code and 4 (us) |
|---|---|---|---|---|---|
| tt | 4 | 0.606 | 1.39 | 2.644 | 1.057 |
| ss_cold | 7 | 0.659 | 1.73 | 2.700 | 0.593 |
| ff_hot | 0 | 0.541 | 1.02 | 2.583 | 1.938 |
| ff_hot_rhigh | 7 | 0.569 | 0.35 | 2.578 | 2.565 |
| ss_cold_rlow | 0 | 0.631 | 2.65 | 3.277 | 0.473 |

The drawn core's gate capacitance did not close the window: both ends moved inward (3.277 V
against 3.344 V, 2.565 us against 2.629 us), so the architecture's fallback (a MIM hold capacitor
with R_pd tracking the trim) is not taken. The hand crossings on the extracted cells read 3.231 V
and 2.560 us (notes/crossings.md).

## With M_d (notes/spike-level.md)
M_d, a diode from GATE back to TRIG, drains a powered spike's gate charge into the detector and
stays off in the HBM tail, where the rising rail holds TRIG up. CI's `signoff run
signoff/nildar.toml` of commit dccf24f (driver with M_d and clamp extracted, detector schematic;
the spike bench integrating with Gear): rail over 4 us 3.287 V at ss_cold_rlow (3.277 V
without M_d), spike recovery 2.076 us at ff_hot_rhigh (2.565 us). The HBM end of the window
stays where it was; the recovery end moves 0.49 us inward.
