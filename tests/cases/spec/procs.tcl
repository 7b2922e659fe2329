# spec test case: a procedure that calls itself without end
proc again {} { again }
again
set spec {vdd 1.8}
