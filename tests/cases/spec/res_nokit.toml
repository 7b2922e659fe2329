# spec test case: a resistor corner that is not in the kit
[[corner]]
name    = "odd"
process = "tt"
vdd     = 1.8
temp    = 27
res     = "nokit"
cap     = "nom"
