name = "nokit_macro"
[[corner]
name = "tt"
