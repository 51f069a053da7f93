# Production trim of the variant over the domain's decoupling

The variant is trimmed by the same procedure (nildar/trim.py) from the tester's 3.0 to 3.3 V step at
code 4 and 27 C, the mean of 256 steps. `make trim-decoupling-3v3` (nildar.trimsweep --macro
nildar_3v3) runs the tester deck with 20 pF to 10 nF on the rail at the five corners, on the built
leaves' schematics, and compares the fitted tau(4) with tau(4) on TRIG after a clean step. Its run
of the built leaves gave:

| C_dec (pF) | worst fit error over the five corners | outcome |
|---|---|---|
| 20 | 0.10 % (ff_hot) | a code at every corner |
| 100 | 0.17 % (ff_hot) | a code at every corner |
| 300 | 0.44 % (ff_hot_rhigh) | a code at every corner |
| 1000 | - | refused at every corner: the decoupling's charge moves 1.09 to 1.27 times the detector's |
| 10000 | - | refused at every corner |

So the trim's decoupling limit of 300 pF (nildar.trim.CDEC_LIMIT_PF) holds for the variant too,
because the built detector puts 1.30 pC into the fit window at tt against the 1.8 V macro's 0.79 pC
(nildar.trim.fit_trace on the tester traces of `signoff run signoff/nildar_3v3.toml` and of `signoff sim
signoff/nildar.toml trim --corner tt --samples 8`).
The tester's tau(4) at 27 C reads 263.4 to 361.8 ns over the corners, inside the trim's reach.
The run is a make target and not part of CI. It uses no mismatch, and the sweep's table in
build/trimsweep_3v3/table.md is not committed.
