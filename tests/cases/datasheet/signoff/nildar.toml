# A small copy of the project's configuration's form for tests/test_datasheet.py.
include = "signoff/nildar.limits.toml"
name = "nildar"

[[corner]]
name = "ff_hot_rhigh"
process = "ff"
vdd = 1.98
temp = 105
res = "high"
cap = "high"

[library]
cells = ["nildar_rc_detector", "nildar_driver", "nildar_clamp", "nildar_rdiode"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "nildar_rc_detector"
layout = "build/layout/nildar_rc_detector.gds"

[[cell]]
name = "nildar_driver"
layout = "build/layout/nildar_driver.gds"

[[cell]]
name = "nildar_clamp"
layout = "build/layout/nildar_clamp.gds"

[[cell]]
name = "nildar_rdiode"
layout = "build/layout/nildar_rdiode.gds"

[[bench]]
name = "tlp"
command = "python3 -m nildar.trimrun tlp"
cell = ["nildar_rc_detector", "nildar_driver", "nildar_clamp", "nildar_rdiode"]

[[bench]]
name = "trim"
command = "python3 -m nildar.trimrun trim"
cell = ["nildar_rc_detector", "nildar_driver", "nildar_clamp", "nildar_rdiode"]

[[bench]]
name = "standby"
deck = "benches/standby.sp"

[[bench]]
name = "rc_tau"
deck = "benches/rc_tau.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "tlp_peak_decoupling"
about = "Peak rail during a 100 ns TLP pulse of 1.33 A with 20 pF and 10 nF of decoupling (the worst counts)"
figure = "tlp.rail_peak_v"
max = 4.0
unit = "V"
at = { itlp = 1.33, cdec_pf = [20, 10000] }

[[spec]]
name = "loop_stability_decoupling"
about = "Phase margin of the on-state loop with 20 pF and 10 nF of decoupling (the worst counts)"
figure = "loop.phase_margin_deg"
min = 45.0
unit = "deg"
at = { cdec_pf = [20, 10000] }

[[spec]]
name = "rc_tau_code4"
about = "Detector time constant at code 4, nildar_rc_detector alone (printed)"
figure = "rc_tau.tau_ns"
unit = "ns"
stretch = true

[[spec]]
name = "trim_fit"
about = "Trim procedure's fitted tau(4) against tau(4) on TRIG"
figure = "trim.fit_err_pct"
max = 2.0
unit = "%"
samples = 2
corners = ["tt", "ss_cold"]
