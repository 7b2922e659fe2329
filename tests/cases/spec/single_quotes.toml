# spec test case: a literal string, which the reader does not take
[[corner]]
name    = 'tt'
process = "tt"
vdd     = 1.8
temp    = 27
