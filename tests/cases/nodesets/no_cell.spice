* netlist without kiln_opamp
.subckt other a b
R1 a b 1k
.ends
