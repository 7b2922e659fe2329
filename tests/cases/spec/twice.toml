# spec test case: temp given twice in one corner
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
temp    = 125
