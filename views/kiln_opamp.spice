* kilnsize netlist: generated from sizes.tcl, do not edit

.subckt kiln_opamp VDD VSS INP INN OUT IBIAS
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4.34 L=4 nf=1
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4.34 L=4 nf=1
XMBN_1 nbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4.34 L=4 nf=1
XMBN_2 nbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4.34 L=4 nf=1
XMPB_1 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_2 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_3 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_4 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_5 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_6 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_7 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPB_8 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_1 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_2 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_3 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_4 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_5 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_6 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_7 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMPD5_8 nt nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.49 L=4 nf=1
XMD5_1 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_2 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_3 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_4 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_5 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_6 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_7 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_8 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_9 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_10 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_11 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_12 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XMD5_13 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_1 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_2 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_3 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_4 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_5 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_6 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_7 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_8 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_9 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_10 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_11 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_12 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_13 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_14 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_15 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_16 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_17 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_18 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_19 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_20 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_21 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_22 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_23 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_24 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_25 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_26 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_27 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_28 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_29 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_30 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_31 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_32 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_33 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_34 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_35 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_36 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_37 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_38 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_39 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_40 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_41 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_42 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_43 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM5_44 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=4.97 L=4 nf=1
XM1_1_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM1_1_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM1_1_3 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM1_2_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM1_2_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM1_2_3 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_1_1 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_1_2 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_1_3 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_2_1 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_2_2 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM2_2_3 X INP tail VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XMDP_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XMDP_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=3.38 L=2 nf=1
XM3_1_1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM3_1_2 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM3_1_3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM3_2_1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM3_2_2 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM3_2_3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_1_1 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_1_2 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_1_3 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_2_1 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_2_2 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XM4_2_3 X d1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XMDL_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XMDL_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3.51 L=2 nf=1
XMP_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_2 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_3 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_4 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_5 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_6 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_7 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_8 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_9 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_10 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_11 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_12 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_13 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_14 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_15 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_16 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_17 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_18 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_19 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_20 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_21 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_22 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_23 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_24 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_25 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_26 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_27 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_28 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_29 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMP_30 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMN_1 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_3 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_4 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_5 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_6 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_7 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_8 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_9 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_10 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_11 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_12 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_13 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_14 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_15 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_16 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_17 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_18 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_19 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_20 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_21 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_22 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_23 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_24 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_25 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_26 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_27 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_28 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_29 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMN_30 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XRF X Y VSS sky130_fd_pr__res_xhigh_po_0p35 L=7.9
XCF_1 X Y sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8
XCF_2 X Y sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8
XCF_3 X Y sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8
XMFX_1 X fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XMFX_2 X fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XMFY Y sv VSS VSS sky130_fd_pr__nfet_01v8 W=1.91 L=4 nf=1
XMPR_1 sv XR VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMPR_2 sv XR VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMPR_3 sv XR VDD VDD sky130_fd_pr__pfet_01v8 W=7.43 L=0.5 nf=1
XMNR_1 YR YR VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMNR_2 YR YR VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XMNR_3 YR YR VSS VSS sky130_fd_pr__nfet_01v8 W=7.43 L=0.5 nf=1
XRFR XR YR VSS sky130_fd_pr__res_xhigh_po_0p35 L=7.9
XMFXR_1 XR fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XMFXR_2 XR fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XMFYR YR sv VSS VSS sky130_fd_pr__nfet_01v8 W=1.91 L=4 nf=1
XMQR_1 YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=4 nf=1
XMQR_2 YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=4 nf=1
XMQR_3 YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=4 nf=1
XMQR_4 YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=4 nf=1
XMQR_5 YR nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=4 nf=1
XMSK_1 sv IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.54 L=4 nf=1
XMSK_2 sv IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.54 L=4 nf=1
XMFC fd sv VSS VSS sky130_fd_pr__nfet_01v8 W=1.91 L=4 nf=1
XMFD_1 fd fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XMFD_2 fd fd VDD VDD sky130_fd_pr__pfet_01v8 W=4.64 L=4 nf=1
XCS_1 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_2 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_3 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_4 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCS_5 sv VSS sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9
XCC_1 X nc sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XCC_2 X nc sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XCC_3 X nc sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XRZ nc OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=1.25
.ends kiln_opamp
