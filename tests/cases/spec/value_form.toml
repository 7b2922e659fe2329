# spec test case: a value with a unit after the number
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27C
