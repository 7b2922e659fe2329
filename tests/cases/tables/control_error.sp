* tables test case: a control block that names a missing vector
V1 a 0 1
R1 a 0 1k
.control
op
wrdata out v(nowhere)
quit
.endc
.end
