* kilnsize netlist: generated from sizes.tcl, do not edit

.subckt kiln_opamp VDD VSS INP INN OUT IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMBN nbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMPB nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMPD5 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMD5 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=12.51 L=1 nf=3
XM5 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=37.53 L=1 nf=9
XM1_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=27 L=2 nf=6
XM1_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=27 L=2 nf=6
XM2_1 X INP tail VSS sky130_fd_pr__nfet_01v8 W=27 L=2 nf=6
XM2_2 X INP tail VSS sky130_fd_pr__nfet_01v8 W=27 L=2 nf=6
XMDP_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XMDP_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XM3_1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=19.52 L=2 nf=4
XM3_2 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=19.52 L=2 nf=4
XM4_1 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=19.52 L=2 nf=4
XM4_2 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=19.52 L=2 nf=4
XMDL_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4.88 L=2 nf=1
XMDL_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4.88 L=2 nf=1
XMP OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=404 L=0.5 nf=50
XMN OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=134.6 L=0.5 nf=20
XRF X Y VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.15
XCF_1 X Y sky130_fd_pr__cap_mim_m3_1 W=26.9 L=26.9
XCF_2 X Y sky130_fd_pr__cap_mim_m3_1 W=26.9 L=26.9
XMFX X fd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMFY Y sv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMPR sv XR VDD VDD sky130_fd_pr__pfet_01v8 W=40.4 L=0.5 nf=5
XMNR YR YR VSS VSS sky130_fd_pr__nfet_01v8 W=13.46 L=0.5 nf=2
XRFR XR YR VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.15
XMFXR XR fd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMFYR YR sv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMQR YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 nf=1
XMSK sv IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=2 nf=1
XMFC fd sv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMFD fd fd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XCS_1 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_2 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_3 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCC_1 X nc sky130_fd_pr__cap_mim_m3_1 W=27.7 L=27.7
XCC_2 X nc sky130_fd_pr__cap_mim_m3_1 W=27.7 L=27.7
XCC_3 X nc sky130_fd_pr__cap_mim_m3_1 W=27.7 L=27.7
XRZ nc OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=0.95
.ends kiln_opamp
