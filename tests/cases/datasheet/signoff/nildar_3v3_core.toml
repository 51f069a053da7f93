# A small copy of the variant's drawn core's configuration's form for tests/test_datasheet.py.
kind = "analog"
kit = "sky130"
name = "nildar_3v3_core"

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
cells = ["nildar_3v3_driver", "nildar_3v3_clamp", "nildar_3v3_rc_detector"]
layout = "build/layout/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "tlp"
command = "python3 -m nildar.trimrun tlp --macro nildar_3v3 --code 4"
cell = ["nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp"]

[[spec]]
name = "core_tlp_peak"
about = "Peak rail during a 100 ns TLP pulse of 1.33 A on the variant's three cells extracted alone"
figure = "tlp.rail_peak_v"
max = 6.0
unit = "V"
at = { itlp = 1.33 }
