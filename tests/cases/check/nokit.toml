# check test case: the reference corners and one of a process not in the kit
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
