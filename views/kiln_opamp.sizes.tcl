# kilnsize size specs/reference.tcl: generated from the specification, do not edit
set sizes {
    MB    {w 8.68 l 4 nf 2 units 1}
    MBN   {w 8.68 l 4 nf 2 units 1}
    MPB   {w 35.92 l 4 nf 8 units 1}
    MPD5  {w 35.92 l 4 nf 8 units 1}
    MD5   {w 64.61 l 4 nf 13 units 1}
    M5    {w 218.68 l 4 nf 44 units 1}
    M1    {w 20.28 l 2 nf 3 units 2}
    M2    {w 20.28 l 2 nf 3 units 2}
    MDP   {w 6.76 l 2 nf 1 units 2}
    M3    {w 21.06 l 2 nf 3 units 2}
    M4    {w 21.06 l 2 nf 3 units 2}
    MDL   {w 7.02 l 2 nf 1 units 2}
    MP    {w 222.9 l 0.5 nf 30 units 1}
    MN    {w 222.9 l 0.5 nf 30 units 1}
    RF    {model sky130_fd_pr__res_xhigh_po_0p35 l 7.9 units 1}
    CF    {w 27.8 l 27.8 units 3}
    MFX   {w 9.28 l 4 nf 2 units 1}
    MFY   {w 1.91 l 4 nf 1 units 1}
    MPR   {w 22.29 l 0.5 nf 3 units 1}
    MNR   {w 22.29 l 0.5 nf 3 units 1}
    RFR   {model sky130_fd_pr__res_xhigh_po_0p35 l 7.9 units 1}
    MFXR  {w 9.28 l 4 nf 2 units 1}
    MFYR  {w 1.91 l 4 nf 1 units 1}
    MQR   {w 21 l 4 nf 5 units 1}
    MSK   {w 5.08 l 4 nf 2 units 1}
    MFC   {w 1.91 l 4 nf 1 units 1}
    MFD   {w 9.28 l 4 nf 2 units 1}
    CS    {w 29.9 l 29.9 units 5}
    CC    {w 27.1 l 27.1 units 3}
    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 1.25 units 1}
}
