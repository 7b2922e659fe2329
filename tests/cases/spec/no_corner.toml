# spec test case: rows and no corners
[[spec]]
name = "dc_gain"
min  = 60
