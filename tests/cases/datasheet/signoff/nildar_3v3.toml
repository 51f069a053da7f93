# the form of signoff/nildar_3v3.toml, cut down for the datasheet's tests
kind = "models"
kit = "sky130"
name = "nildar_3v3"

[models]
no_liberty = "test"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[library]
cells = ["nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp", "nildar_3v3_rdiode"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "nildar_3v3_rc_detector"
layout = "build/layout/nildar_3v3_rc_detector.gds"

[[cell]]
name = "nildar_3v3_driver"
layout = "build/layout/nildar_3v3_driver.gds"

[[cell]]
name = "nildar_3v3_clamp"
layout = "build/layout/nildar_3v3_clamp.gds"

[[cell]]
name = "nildar_3v3_rdiode"
layout = "build/layout/nildar_3v3_rdiode.gds"
extracted = "build/merged/nildar_3v3_clamp.spice"

[[bench]]
name = "tlp"
command = "python3 -m nildar.trimrun tlp --macro nildar_3v3"
cell = ["nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp", "nildar_3v3_rdiode"]

[[bench]]
name = "standby"
command = "python3 -m nildar.trimrun standby --macro nildar_3v3"
cell = ["nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp", "nildar_3v3_rdiode"]

[[spec]]
name = "tlp_peak"
about = "Peak rail during a 100 ns TLP pulse of 1.33 A"
figure = "tlp.rail_peak_v"
max = 6.0
unit = "V"
at = { itlp = 1.33 }

[[spec]]
name = "standby"
about = "Standby supply current at 3.3 V, 27 C, typical"
figure = "standby.idd_ua"
max = 1.0
unit = "uA"
corners = ["tt"]
