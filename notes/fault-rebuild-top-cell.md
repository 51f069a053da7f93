# The R_pd fault's rebuild stopped at the top cell's extraction

In CI's run of 43a9879 the fault rpd_decimal of signoff/nildar.toml ended in an error, not a catch:
its build (`make netlists layout merged`) failed. `make merged` had started extracting each top cell
whole for the macro configurations, and the patch draws R_pd ten times too long in nildar_driver,
which in the top cell overlaps its neighbours, so signoff's match of the whole nildar stopped with
VDD and VSS shorted. The fault is meant for the models configuration, which simulates the leaves
alone.

Fix: the top cells' extraction moved to its own target, `make merged-macros`, which `make signoff`
and .ci/run call and the circuit faults' builds do not. `signoff run signoff/nildar.toml --only
faults` then caught all three faults (rpd_decimal by spike_recovery), and CI's run of 3b55c9d
ended SIGNOFF PASS on nildar with 3 of 3 faults.

The standby figure of nildar rose from 0.00244 to 0.00281 uA with the drawn reverse diode. The
diode's own leakage at 27 C is about 12 pA by hand (notes/reverse-diode.md); most of the rise is
ngspice's gmin of 1e-12 S across each of the 200 extracted stripes at 1.8 V (0.36 nA), so the row
reads the diode high, not low.
