* a corner header of a made-up kit, nokit: no sky130 sections to swap
.include /nowhere/nokit/models.spice
.option seed=1
.temp 27
.param vdd=1.8
