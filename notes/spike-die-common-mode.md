## The die's common mode floats at the spike's edge (spike, 350 V behind 10 nF, ff_hot_rhigh)
Cause: with the reverse diode in, `signoff sim signoff/nildar.toml spike --corner ff_hot_rhigh`
stopped at the 350 V spike behind 10 nF with "Timestep too small" at 2 us, the spike's first
edge. In the fixture the die reaches ground only through the two 2 nH bond wires, so as ngspice
cuts the step at the edge the die's common mode has nothing to hold it: a dump of the failing
step shows VSS at the die jumping between -1.8 V and +2.2 V while the rail stays at 1.98 V. Hand
runs of that deck: a plain level-1 diode of the same size in place of the leaf fails the same way,
a linear 3.35 pF capacitor in its place passes, and the kit's diode fails with php raised to 0.3 V,
with rs_int = 0 and with bv removed. A Newton limit of 100 iterations (itl4) and rshunt = 1e12 did
not help.
Fix: benches/spike.sp puts 1 pF from the die's VSS to ground, the die's backside on the grounded
paddle. Runs after the fix, schematic diode, the other cells extracted: at ff_hot_rhigh
spike_recovery 2.079 us, spike_recovery_decoupling 2.059 us and spike_recovery_10nf 2.169 us
(2.079 us and 2.17 us before the diode, doc/datasheet.md); the variant's spike_recovery 2.827 us.
