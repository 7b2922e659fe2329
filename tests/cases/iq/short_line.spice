* made-up extracted kiln_opamp with a transistor line short of one net
.subckt kiln_opamp VDD VSS INP INN OUT IBIAS
X0 VDD__label0xt1 d1__a_3184_n9988t35 x__a_2779_n4993t0 VDD__label0xt2 sky130_fd_pr__pfet_01v8 ad=0.7076 pd=5.17 as=1.4152 ps=10.34 w=4.88 l=2
X3 VDD__label0xt59 x__a_2779_n4993t31 OUT__label4xt25 VDD__label0xt58 sky130_fd_pr__pfet_01v8 ad=1.1716 pd=8.37 as=1.1716 ps=8.37 w=8.08 l=0.5
X6 OUT__label4xt67 y__a_2779_n17632t12 VSS__label1xt90 VSS__label1xt89 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0.97585 ps=7.02 w=6.73 l=0.5
X7 OUT x VDD sky130_fd_pr__pfet_01v8 w=8.08 l=0.5
X9 out X vdd VDD sky130_fd_pr__pfet_01v8
+ ad=1.1716 pd=8.37 as=1.1716 ps=8.37 w=8.08 l=0.5
X13 VSS sv y VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X16 x y sky130_fd_pr__cap_mim_m3_1 l=26.9 w=26.9
X17 VSS yr yr VSS sky130_fd_pr__nfet_01v8 w=6.73 l=0.5
X19 VSS__label1xt33 Y OUT__label4xt32 VSS sky130_fd_pr__nfet_01v8 w=6.73 l=0.5
X40 OUT xr VDD VDD sky130_fd_pr__pfet_01v8 w=8.08 l=0.5
X45 x fd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
X50 OUT y VSS VSS sky130_fd_pr__pfet_01v8 w=6.73 l=0.5
X51 OUT x VDD VDD sky130_fd_pr__nfet_01v8 w=8.08 l=0.5
X52 x OUT VDD VDD sky130_fd_pr__pfet_01v8 w=8.08 l=0.5
X75 x y VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.15
Rw0 OUT OUT__label4xt25 1.2
Cw0 OUT VSS 1e-15
.ends kiln_opamp

.subckt kiln_other VDD VSS OUT
X1 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends kiln_other
