# A small copy of the locked limits' form for tests/test_datasheet.py: three corners, four rows.
kind = "models"
kit = "sky130"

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

[[spec]]
name = "tlp_peak"
about = "Peak rail during a 100 ns TLP pulse of 1.33 A, every corner"
figure = "tlp.rail_peak_v"
max = 4.0
unit = "V"
at = { itlp = 1.33 }

[[spec]]
name = "loop_stability"
about = "Phase margin of the on-state loop at 1.33 A, every corner"
figure = "loop.phase_margin_deg"
min = 45.0
unit = "deg"

[[spec]]
name = "model_agreement"
about = "Model's peak rail at 1.33 A TLP against the extracted figure"
figure = "model.rail_err_pct"
max = 10.0
unit = "%"

[[spec]]
name = "leak_hot"
about = "Supply current at 105 C on the fast corner (stretch)"
figure = "standby.idd_ua"
max = 5.0
unit = "uA"
corners = ["ff_hot"]
stretch = true
