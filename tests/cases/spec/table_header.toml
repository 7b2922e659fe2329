# spec test case: a plain table header
[corner]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
