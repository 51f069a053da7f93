name = "nokit_macro"

[[corner]]
name = "tt"
process = "tt"
temp = 27
