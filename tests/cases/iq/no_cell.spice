* made-up extracted netlist without kiln_opamp
.subckt kiln_other VDD VSS OUT
X1 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends kiln_other
