# spec test case: kit given twice before the first table
kind = "analog"
kit  = "sky130"
kit  = "nokit"
