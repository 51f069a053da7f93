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
holds with 18 deg to spare. Why the drawn core lowers the margin was not analysed.

## Why the decoupling takes the margin
Runs: `signoff sim signoff/nildar.toml loop --corner tt --at cdec_pf=1000,3000,10000`, then the
same at ff_hot_rhigh, in a copy of commit a4b3c9c with only the comment and title-line changes to
the benches (driver and clamp extracted, detector schematic, code 4).

| corner | C_dec | phase margin (deg) | upper crossing (MHz) | rail pole g / (2 pi C_dec) (MHz) | decoupling's lag at the crossing (deg) |
|---|---|---|---|---|---|
| tt | 1 nF | 94.9 | 15.2 | 106 | 7.5 |
| tt | 3 nF | 84.2 | 13.9 | 35 | 19.0 |
| tt | 10 nF | 69.0 | 10.2 | 10.4 | 37.1 |
| ff_hot_rhigh | 1 nF | 91.7 | 12.7 | 73 | 8.9 |
| ff_hot_rhigh | 3 nF | 79.5 | 11.4 | 24 | 21.8 |
| ff_hot_rhigh | 10 nF | 63.9 | 8.2 | 7.2 | 40.3 |

The margin and the crossing are the bench's printed figures. The last two columns come from the
loop_ac.txt files of the same runs, worked by hand as below.

Shape of T. |T| rises at 20 dB/dec through the lower crossing (about 70 kHz at tt), because C_rc
and R_rc make TRIG a high-pass at 1 / (2 pi tau), 530 kHz at tt and 395 kHz at ff_hot_rhigh
(tau 403 ns there). It peaks near 1 MHz (15.5 dB at tt, 17.2 dB at 0.74 MHz at ff_hot_rhigh) and
falls at 20 dB/dec behind one pole, which the phase of the 1 nF runs places at about 2.1 MHz at tt
and 1.5 MHz at ff_hot_rhigh. That pole is GATE's node. The follower carries only R_pd's current
(about 1.3 V / 140 kohm, 9 uA), so its output resistance is a few kohm, and GATE holds C_G plus
the clamp's C_GD multiplied by the rail's gain (about 20 pF for 2 MHz; an estimate by hand, not
a separate run). At 1 nF the upper crossing sits at 13 to 15 MHz with about 85 to 88 deg of lag,
mostly from this pole, so the margin is above 90 deg.

The decoupling's pole. The rail node is loaded by the macro's own small-signal conductance g at
1.33 A, by C_dec, and by the fixture's outside path (4 nH of bonds and 0.16 ohm in series with the
50 ohm feed, about 0.02 S). g comes from the ratio of the 1 nF and 10 nF return ratios with the
outside path taken out. It is 0.34 S at 100 kHz rising to 0.67 S at 10 to 15 MHz at tt, and
0.22 to 0.46 S at ff_hot_rhigh. It rises above a few MHz because the clamp's C_GD moves its own
gate with the rail. C_dec adds a pole at g / (2 pi C_dec). At 1 nF it is 70 to 100 MHz, far
above the crossing. At 10 nF it falls to 7 to 10 MHz, on the crossing, where it takes 37 to 40 deg
and lowers |T| to about 0.65 of its value. The crossing then moves down (15.2 to 10.2 MHz at tt),
which gives back about 10 deg from GATE's pole, so the margin falls by 26 deg at tt and 28 deg at
ff_hot_rhigh.

Why tt keeps more. At ff_hot_rhigh the loop has more gain and lower poles. R_pd is res high, so
the follower carries less current and GATE's pole is lower (1.5 against 2.1 MHz), and the
macro's rail conductance is lower (0.46 against 0.67 S at 10 MHz), which raises the loop's gain
and puts the decoupling's pole lower for the same C_dec (7.2 against 10.4 MHz at 10 nF). The
margin at 1 nF is 3 deg lower than at tt, and at 10 nF 5 deg lower.

The bonds and the decoupling do not form a resonance that the loop sees. 4 nH with 10 nF would
ring at 8 MHz, but the 50 ohm feed in series damps it (Q about 0.01), and the outside path's
0.02 S is small against the macro's g. An earlier reading of this note put that resonance at
25 MHz at 10 nF, which is the figure for 1 nF, and it is not the mechanism.
