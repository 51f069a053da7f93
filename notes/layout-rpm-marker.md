# R_pd read as a generic poly resistor in the top cell

The first cut of the top cell nildar wrote every cell's GDS from one Magic session: clamp.gds,
driver.gds and nildar_rc_detector.gds as each cell was finished, then nildar.gds at the end. LVS of the
macro (`signoff run signoff/nildar_macro.toml --only lvs`) then found R_pd as a
sky130_fd_pr__res_generic_po with two terminals, where the schematic has a res_high_po_0p35, and
GATE unmatched.

Cause: the kit's rpm marker (86/20), which makes the poly a high-resistance one, was missing from
nildar.gds. Magic writes it only the first time a cell that holds the resistor is written in a
session. A second `gds write` of driver.gds in the same session, tried by hand, had no rpm either,
and `cif ostyle` did not bring it back.

Fix: layout/draw.tcl draws every cell and writes only the one that CELL names, and `make layout`
runs it once for each of nildar_rc_detector, driver, clamp and nildar (in parallel, about 2 s each). Each
GDS then holds its rpm, and the macro's LVS matches (`signoff run signoff/nildar_macro.toml`,
SIGNOFF PASS).
