## False recovery tail from the simulator's tolerance (spike, ss_cold)
Cause: recovery is read in a 1 uA band on a current that peaked near 0.6 A. At ngspice's
default reltol (1e-3) the rail's integration error shows as microamperes of displacement current
in the macro's own capacitance, a false tail after the clamp has let go: a hand run of the spike
deck at ss_cold with reltol = 1e-3 read recovery_us = 5.97 us (a miss of the 3 us limit).
Fix: `.option reltol=1e-6` in benches/spike.sp (1e-5 moves the figure by under 0.03 us).
Run: spike at ss_cold in `signoff run signoff/nildar.toml`, recovery_us = 0.562 us.
