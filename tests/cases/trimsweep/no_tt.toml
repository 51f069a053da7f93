name = "nokit_macro"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
