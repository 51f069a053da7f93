# The loop bench: how the on-state is held and what the return ratio is

The loop: rail -> C_rc -> TRIG -> follower -> GATE -> clamp current -> rail, closed through the
rail's impedance (the 50 ohm feed, the fixture's decoupling and bonds). benches/loop.sp
instantiates the three leaves one by one, as netlist/nildar.spice does, so that a Middlebrook
voltage injection Vinj can sit between the detector's TRIG and the follower's gate. TRIG is a
high-impedance node (R_rc || C_rc) and the follower's gate is higher still (its gate
capacitance is bootstrapped by its source), so no replica load is needed.

On-state: at DC C_rc is open and TRIG sits at 0 V, so Vinj's DC value stands in for the charge
that C_rc holds during a pulse. A .dc sweep of Vinj finds the value at which the macro carries
1.33 A from the TLP level (50 ohm x 1.33 A + 4.0 V behind 50 ohm); the operating point must
then show 1.33 A +-5 %, or the deck reports an error and prints no margin (design review F5).

Return ratio T = -v(trig)/v(trig_f) from a .ac run, written to loop_ac.txt (f, Re T, Im T).
|T| rises through 1 at low frequency (C_rc's high-pass) and falls through 1 at high frequency;
`python3 -m nildar.measure margin` prints phase_margin_deg, the smallest of 180 deg less |phase
of T| over every crossing, with n_cross and f_cross_hi_mhz.

## The on-state search fails at ff_hot once the clamp is extracted (loop, ff_hot and ff_hot_rhigh)
Cause: the .dc sweep of Vinj started at 0 V, where the clamp is off and the 70.5 V feed behind
50 ohm lifts the rail towards 70 V; with the extracted driver and clamp (300 fingers) ngspice found
no operating point there at ff_hot and ff_hot_rhigh (gmin and source stepping failed), and the
row had no figure (CI's `signoff run signoff/nildar.toml`: 2 of 5 corners, every decoupling).
Fix: the sweep runs down from 4 V (the clamp fully on) to 1 V, and the crossing of 1.33 A is taken
on the way down. Run: `signoff sim signoff/nildar.toml loop --corner ff_hot`: Vinj 1.662 V at
10 nF, 1.33 A, phase margin 97.6 deg at 100 pF and 64.2 deg at 10 nF (extracted).

## Margin at 10 nF after the layout (observation, met)
CI's `signoff run signoff/nildar.toml` on commit 46d5587 (driver and clamp extracted): phase
margin 97.0 to 102.7 deg at 100 pF and 63.5 to 77.7 deg at 10 nF (ff_hot_rhigh worst), against
103.7 to 106.4 and 78.4 to 83.5 deg on the schematic with 1200 fingers of 5 um. The row's 45 deg
holds with 18 deg to spare. The upper crossing sits near 10 MHz at 10 nF, where the bonds (4 nH
in all) and the decoupling resonate at about 25 MHz; why the drawn core moves it was not analysed.
