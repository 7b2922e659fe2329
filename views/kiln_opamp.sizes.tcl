# kilnsize size specs/reference.tcl: generated from the specification, do not edit
set sizes {
    MB    {w 4.11 l 2 nf 1 units 1}
    MBN   {w 4.11 l 2 nf 1 units 1}
    MPB   {w 17.88 l 2 nf 4 units 1}
    MPD5  {w 17.88 l 2 nf 4 units 1}
    MD5   {w 38.24 l 2 nf 8 units 1}
    M5    {w 90.82 l 2 nf 19 units 1}
    M1    {w 64.12 l 4 nf 7 units 2}
    M2    {w 64.12 l 4 nf 7 units 2}
    MDP   {w 9.16 l 4 nf 1 units 2}
    M3    {w 8.74 l 2 nf 1 units 2}
    M4    {w 8.74 l 2 nf 1 units 2}
    MDL   {w 8.74 l 2 nf 1 units 2}
    MP    {w 192 l 0.5 nf 24 units 1}
    MN    {w 192 l 0.5 nf 24 units 1}
    RF    {model sky130_fd_pr__res_xhigh_po_0p35 l 7.9 units 1}
    CF    {w 25.8 l 25.8 units 3}
    MFX   {w 6.42 l 4 nf 2 units 1}
    MFY   {w 1.91 l 4 nf 1 units 1}
    MPR   {w 24 l 0.5 nf 3 units 1}
    MNR   {w 24 l 0.5 nf 3 units 1}
    RFR   {model sky130_fd_pr__res_xhigh_po_0p35 l 7.9 units 1}
    MFXR  {w 6.42 l 4 nf 2 units 1}
    MFYR  {w 1.91 l 4 nf 1 units 1}
    MQR   {w 11.28 l 2 nf 3 units 1}
    MSK   {w 2.59 l 2 nf 1 units 1}
    MFC   {w 1.91 l 4 nf 1 units 1}
    MFD   {w 6.42 l 4 nf 2 units 1}
    CS    {w 29.9 l 29.9 units 4}
    CC    {w 24.9 l 24.9 units 3}
    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 1.6 units 1}
}
