# spec test case: an unclosed brace
set spec {
    vdd     1.8
    rload   10e3
