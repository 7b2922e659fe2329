# spec test case: a string with no closing quote
[[corner]]
name    = "tt
process = "tt"
vdd     = 1.8
temp    = 27
