# kilnsize size specs/reference.tcl: generated from the specification, do not edit
set sizes {
    MB    {w 4.11 l 2 nf 1 units 1}
    MBN   {w 4.11 l 2 nf 1 units 1}
    MPB   {w 17.88 l 2 nf 4 units 1}
    MPD5  {w 17.88 l 2 nf 4 units 1}
    MD5   {w 38.24 l 2 nf 8 units 1}
    M5    {w 81.26 l 2 nf 17 units 1}
    M1    {w 56.04 l 4 nf 6 units 2}
    M2    {w 56.04 l 4 nf 6 units 2}
    MDP   {w 9.34 l 4 nf 1 units 2}
    M3    {w 12.32 l 2 nf 2 units 2}
    M4    {w 12.32 l 2 nf 2 units 2}
    MDL   {w 6.16 l 2 nf 1 units 2}
    MP    {w 94.68 l 0.25 nf 18 units 1}
    MN    {w 78.3 l 0.25 nf 9 units 1}
    RF    {model sky130_fd_pr__res_xhigh_po_0p35 l 8.25 units 1}
    CF    {w 22.5 l 22.5 units 1}
    MFX   {w 6.42 l 4 nf 2 units 1}
    MFY   {w 1.91 l 4 nf 1 units 1}
    MPR   {w 10.52 l 0.25 nf 2 units 1}
    MNR   {w 8.7 l 0.25 nf 1 units 1}
    RFR   {model sky130_fd_pr__res_xhigh_po_0p35 l 8.25 units 1}
    MFXR  {w 6.42 l 4 nf 2 units 1}
    MFYR  {w 1.91 l 4 nf 1 units 1}
    MQR   {w 11.04 l 2 nf 3 units 1}
    MSK   {w 2.54 l 2 nf 1 units 1}
    MFC   {w 1.91 l 4 nf 1 units 1}
    MFD   {w 6.42 l 4 nf 2 units 1}
    CS    {w 29.9 l 29.9 units 4}
    CC    {w 27.8 l 27.8 units 2}
    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 1.5 units 1}
}
