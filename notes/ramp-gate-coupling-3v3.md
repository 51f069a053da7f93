# The variant's wake ramp lifted GATE through the clamp's gate-drain capacitance

## Failure
With the first-cut leaves (schematic, no C_h), the 0 to 3.63 V ramp of 2 us drew 0.569 mA at
ff_hot_rhigh and 0.203 mA at ff_hot, after trim (`signoff run signoff/nildar_3v3.toml`). The limit is
2 mA and the budget 0.2 mA. An earlier hand run of the clamp's helper, with R_pd at 82 kohm, read
2.10 mA, over the limit.

## Cause
GATE rose to 0.40 V while TRIG rose to 0.47 V, so the current did not come through the follower.
The ramp's 1.8 V/us pushes 6.3 uA through the clamp's gate-drain capacitance (3.5 pF at
L = 0.5 um) into R_pd, and GATE rises by tau_g x (C_gd / C_G) x dV/dt whatever the clamp's width.
The 1.8 V macro's ramp is half as steep and its C_gd / C_G smaller. The architecture's ramp
reasoning (TRIG lifted by tau x dV/dt) does not see this path.

## Fix
A hold capacitor C_h on GATE, 2 x 195.2/6 um of pfet_g5v0d10v5 in accumulation (about 6.7 pF), with
R_pd shortened from 57.5 to 43 um to keep tau_g (39.5 um as drawn, notes/driver-3v3.md) and M_f widened
from 300 to 400 um to charge it.
The ramp now reads 0.184 mA at ff_hot_rhigh. The trials that led to this size are in
notes/driver-3v3.md.

## On the drawn cells
Extracted, the ramp reads 0.237 mA at ff_hot_rhigh (`signoff run signoff/nildar_3v3.toml` in CI's
run of 1396eb1), over the plan's budget of 0.2 mA, against the row's limit of 2 mA. The extraction
adds coupling from VDD into GATE that the schematic does not hold: 472 fF from GATE to VDD in
nildar_3v3_clamp alone, where the gate straps run under the VDD plate, beside the wiring of the
driver's gate bar. R_pd at 39.5 um lowers tau_g by 8 % against the 43 um of the schematic runs,
which does not make up for it. Not mended: a larger C_h or a shorter R_pd moves the HBM tail at
ss_cold_rlow toward its limit (notes/driver-3v3.md), and the row keeps 88 % of its margin. The
budget miss is stated in the README.
