# spec test case: a corner of a process that is not in the kit
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "odd"
process = "nokit"
vdd     = 1.8
temp    = 27
