# kilnsize size specs/reference.tcl: generated from the specification, do not edit
set sizes {
    MB    {w 4 l 2 nf 1 units 1}
    MBN   {w 4 l 2 nf 1 units 1}
    MPB   {w 8 l 2 nf 2 units 1}
    MPD5  {w 8 l 2 nf 2 units 1}
    MD5   {w 12.51 l 1 nf 3 units 1}
    M5    {w 37.53 l 1 nf 9 units 1}
    M1    {w 54 l 2 nf 6 units 2}
    M2    {w 54 l 2 nf 6 units 2}
    MDP   {w 9 l 2 nf 1 units 2}
    M3    {w 39.04 l 2 nf 4 units 2}
    M4    {w 39.04 l 2 nf 4 units 2}
    MDL   {w 9.76 l 2 nf 1 units 2}
    MP    {w 404 l 0.5 nf 50 units 1}
    MN    {w 134.6 l 0.5 nf 20 units 1}
    RF    {model sky130_fd_pr__res_xhigh_po_0p35 l 8.15 units 1}
    CF    {w 26.9 l 26.9 units 2}
    MFX   {w 8 l 2 nf 2 units 1}
    MFY   {w 2 l 4 nf 1 units 1}
    MPR   {w 40.4 l 0.5 nf 5 units 1}
    MNR   {w 13.46 l 0.5 nf 2 units 1}
    RFR   {model sky130_fd_pr__res_xhigh_po_0p35 l 8.15 units 1}
    MFXR  {w 8 l 2 nf 2 units 1}
    MFYR  {w 2 l 4 nf 1 units 1}
    MQR   {w 4.8 l 2 nf 1 units 1}
    MSK   {w 2.4 l 2 nf 1 units 1}
    MFC   {w 2 l 4 nf 1 units 1}
    MFD   {w 8 l 2 nf 2 units 1}
    CS    {w 29.9 l 29.9 units 3}
    CC    {w 27.7 l 27.7 units 3}
    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 0.95 units 1}
}
