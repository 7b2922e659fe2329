# spec test case: a file that sets another variable
set load {
    vdd     1.8
    rload   10e3
}
