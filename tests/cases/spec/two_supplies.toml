# spec test case: two corners at different supplies
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ff_low"
process = "ff"
vdd     = 1.62
temp    = 27
