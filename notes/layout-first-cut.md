# Design failures of the first drawn core (layout/draw.tcl)

## R_pd folded in four segments fails LVS (driver)
Cause: four segments of 34.27 um keep R_pd's resistance (each segment adds a head of about 0.72 kohm
and 0.247 um of body), but the sign-off's LVS merges series resistors and compares their length:
137.08 um against the schematic's 140 um, 2.1 % off, over its 1 % tolerance.
Fix: two segments of 69.51 um, 139.02 um in all (0.7 % short), turned to run along the cell. At tt,
ss and ff and at -40, 27 and 105 C the two segments come within 0.04 % of one resistor of 140 um
(an ngspice operating point of both). Run: `signoff extract signoff/nildar_core.toml`, before and
after.

## Via1 on the driver's strips: metal1 overlap (driver, Magic's full rules)
Cause: the generator draws 0.23 um of met1 on each diffusion strip; a via1 0.26 um wide over it
left 72 places where met1 did not overlap the via by 0.03 um in either direction.
Fix: met1 as wide as the via under every strap, at least 0.05 um longer than the via at each end (clamp and
driver alike). Run: Magic's `drc check` on build/layout/nildar_driver.gds, 72 errors before, none after.
