# spec test case: every value form the reader accepts
kind  = "analog"   # trailing comment
count = 1_000
small = 1.5e-3
minus = -40
plus  = +5
flag  = true
off   = false
names = ["tt", "ss_hot"]
empty = []
about = "a # inside a string, and a comma"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.8
temp    = -40
res     = "low"
cap     = "low"
