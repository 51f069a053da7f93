# The variant's tester fit missed 2 % on one draw

## Failure
The first whole run of the variant, `signoff run signoff/nildar_3v3.toml` on the first-cut leaves
(schematic), missed trim_fit: 2.54 % at ff_hot sample 6, with 2.17 % at tt and 1.94 % at ss_cold for
the same sample. Every other draw read under 1 %. Sample 6 carries the same tester noise at every
corner, and the 1.8 V macro's fit reads its worst on it too (1.07 % at tt, `signoff sim
signoff/nildar.toml trim --corner tt --samples 8`, extracted cells).

## Cause
The fit separates the detector's decay from a second decay in the pin current. The tester's
0.3 V step pushes charge through the clamp's gate-drain capacitance onto GATE, and R_pd drains it
with tau_g, so the pin current carries a decay of charge 0.3 V x C_gd^2 / C_G at about 0.75 us.
The thick-oxide clamp has 3.5 pF of C_gd on 17 pF of gate. Refitting the traces of sample 6 and
sample 2 (nildar.trim.fit_trace on the tester traces of that run):

| macro | detector's charge in the fit window (pC) | second decay (pC) | its tau (ns) |
|---|---|---|---|
| nildar, tt sample 6 | 0.790 | 0.109 | 903 |
| nildar_3v3 first cut, tt sample 6 | 0.672 | 0.220 | 765 |
| nildar_3v3 as built, tt sample 6 | 1.318 | 0.168 | 722 |

The variant's detector had 3.36 pF against 3.6 pF of MIM, and 93 % of the step reached TRIG because
of the n-well's load. With a second decay twice as large and closer, the same tester noise moved the
fit twice as far.

## Fix
The detector's charge was doubled at the same tau: two gates of 195.2/6 um and Ru of 0.69 x
5.55 um (notes/detector-3v3.md). The driver's hold capacitor C_h (notes/driver-3v3.md) lowers
the second decay further. The worst trim_fit of the built variant is 1.47 % at ff_hot sample 6
(`signoff run signoff/nildar_3v3.toml`). The tester keeps its 256 averaged steps.
