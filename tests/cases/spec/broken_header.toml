# spec test case: an array header with one closing bracket
[[corner]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
