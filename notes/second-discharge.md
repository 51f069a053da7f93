# A second discharge on the charged rail

Neither macro drains what arrives on the rail after its gate lets go in the tail of a 2 kV HBM
discharge, so an unpowered die keeps a residue (hbm_residue_4us in both configurations). The
detector answers a step of the rail, not its level, so a second discharge on that residue fires
the clamp from a higher start and lets go again with more charge left behind.

`make second-discharge` (nildar.second) runs the hbm bench of each macro with a second 2 kV step
on the same network 20 us after the first (benches/hbm.sp, kv2 = 2, t2_us = 20, observed for
24 us), after trim, at the fixture's 100 pF, every cell extracted, at the five corners of each
configuration. From the rail trace it reads the first peak (the largest rail before the second
step, which at ss_cold_rlow is the tail's climb, not the first edge), the rail 4 us after the
first step, the rail as the second starts, and the second's own peak.

## Results

Run of `python3 -m nildar.second -j 2` on the working tree of commit 4a7eead with the hbm deck's
second step added, both macros extracted as landed (no reverse diode yet; the diode is reverse
biased by a positive discharge and adds only its junction's capacitance to the rail).

| macro | corner | first peak (V) | rail at 4 us (V) | rail at the second (V) | second peak (V) | limit (V) |
|---|---|---|---|---|---|---|
| nildar | tt | 2.648 | 1.999 | 1.998 | 4.353 | 4.0 |
| nildar | ss_cold | 2.704 | 2.253 | 2.253 | 4.581 | 4.0 |
| nildar | ff_hot | 2.586 | 1.661 | 1.646 | 3.969 | 4.0 |
| nildar | ff_hot_rhigh | 2.580 | 1.237 | 1.227 | 3.599 | 4.0 |
| nildar | ss_cold_rlow | 3.282 | 3.280 | 3.280 | 6.435 | 4.0 |
| nildar_3v3 | tt | 4.494 | 2.588 | 2.587 | 6.336 | 6.0 |
| nildar_3v3 | ss_cold | 4.511 | 3.456 | 3.456 | 7.804 | 6.0 |
| nildar_3v3 | ff_hot | 4.513 | 1.669 | 1.610 | 5.574 | 6.0 |
| nildar_3v3 | ff_hot_rhigh | 4.500 | 0.766 | 0.734 | 4.936 | 6.0 |
| nildar_3v3 | ss_cold_rlow | 5.477 | 5.465 | 5.465 | 11.838 | 6.0 |

The second discharge passes the single-discharge limit at three corners of the 1.8 V macro and
at three of the variant. These are failures of the second discharge, which is not a row: the
specification's rows hold for one discharge on an unpowered rail. The residue barely moves
between 4 and 20 us at any corner, because nothing on an unpowered die conducts it away at
these levels, and at -40 C least of all.

The second discharge rises further above the residue than the first rises above 0 V (2.3 to
3.2 V against 2.6 V on the 1.8 V macro), and at ss_cold_rlow the rail keeps climbing after the
gate lets go a second time: the second peak there is the tail's climb at 24 us (6.4 V, and
11.8 V on the variant), not the edge. The plan's estimate (a second peak near the first plus
0.85 of the residue, about 4.4 V at tt and 4.5 V at ss_cold for the 1.8 V macro) holds at tt and
ss_cold, and falls short at ss_cold_rlow, where the second gate pulse is shorter than the tail it
has to carry.

## Cause and what follows

The driver has no state, so its hold after an unpowered discharge and its release after a
powered spike run through the same path (R_pd, and M_d once GATE stands its threshold above TRIG).
The datasheet tells the test flow to discharge the part between stresses, as HBM test practice
does (*Electrostatic Discharge Sensitivity Testing: Human Metal Model (HMM), Component Level*,
section 8.1.4: a second between stresses with the stressed pins grounded through 1 Mohm). The
fix that lets the clamp hold longer while the rail was unpowered, without slowing the powered
release, is the awake release in the plan; it makes the residue a row.
