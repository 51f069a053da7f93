# nildar_3v3: two failures of the first top cell

## The driver's VSS strap broke met1's wide spacing
The first top cell joined the driver's VSS met1 (its lower edge, 1 um tall) to the macro's VSS bar
with one met1 strap 79 um long and 2.75 um tall. Together with the driver's own met1 it made a
shape more than 3 um wide in both directions, which takes met1.3b's wide-metal spacing. C_h's
lower met1 strips lie closer than that, and `signoff run signoff/nildar_3v3_macro.toml` failed drc
(m1.3ab / met1.3b, near x = 174 to 223 um, y = 8.3 to 8.5 um). The strap is now drawn as 2 um
fingers 4 um apart, each with its own via1 to the bar's met2, so no met1 shape is wide. drc passes
in CI's run of 1396eb1.

## Implants past the macro's edge
The detector was placed with its box at x = 0, but Magic grows the implants (psdm, and hvi on the
variant) on output, past the box it reports. In the GDS they reached 0.125 um (nildar) and
0.185 um (nildar_3v3) past the LEF's left edge, where a neighbouring cell abutted to the macro
could break implant spacing. The count was made with klayout.db on build/layout/nildar_3v3.gds of
commit 9a6d0e8. Both top cells now place the detector 0.3 um from the edge and the rest follows.
Every layer of both GDS lies inside the LEF's size, and nildar_macro and nildar_3v3_macro pass
drc, lvs and lef in CI's run of 1396eb1.
