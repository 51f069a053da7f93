# A small copy of the drawn core's configuration's form for tests/test_datasheet.py.
kind = "analog"
kit = "sky130"
name = "nildar_core"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

[library]
cells = ["nildar_driver", "nildar_clamp"]
layout = "build/layout/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "tlp"
deck = "benches/tlp.sp"

[[spec]]
name = "core_tlp_peak"
about = "Peak rail during a 100 ns TLP pulse of 1.33 A on the extracted driver and clamp"
figure = "tlp.rail_peak_v"
max = 4.0
unit = "V"
at = { itlp = 1.33 }
