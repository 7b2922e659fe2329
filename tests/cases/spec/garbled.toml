# spec test case: a line with no equals sign
[[corner]]
name    = "tt"
process   "tt"
vdd     = 1.8
temp    = 27
