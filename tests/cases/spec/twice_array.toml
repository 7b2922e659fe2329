# spec test case: corner given as a key and as an array of tables
corner = "tt"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
