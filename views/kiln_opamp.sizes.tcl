# kilnsize size specs/reference.tcl: generated from the specification, do not edit
set sizes {
    MB    {w 4.11 l 2 nf 1 units 1}
    MBN   {w 4.11 l 2 nf 1 units 1}
    MPB   {w 17.88 l 2 nf 4 units 1}
    MPD5  {w 17.88 l 2 nf 4 units 1}
    MD5   {w 38.24 l 2 nf 8 units 1}
    M5    {w 124.28 l 2 nf 26 units 1}
    M1    {w 41.5 l 2 nf 5 units 2}
    M2    {w 41.5 l 2 nf 5 units 2}
    MDP   {w 8.3 l 2 nf 1 units 2}
    M3    {w 35.68 l 2 nf 4 units 2}
    M4    {w 35.68 l 2 nf 4 units 2}
    MDL   {w 8.92 l 2 nf 1 units 2}
    MP    {w 264 l 0.5 nf 30 units 1}
    MN    {w 264 l 0.5 nf 30 units 1}
    RF    {model sky130_fd_pr__res_xhigh_po_0p35 l 7.85 units 1}
    CF    {w 26.2 l 26.2 units 4}
    MFX   {w 6.98 l 1 nf 2 units 1}
    MFY   {w 6.94 l 4 nf 2 units 1}
    MPR   {w 26.4 l 0.5 nf 3 units 1}
    MNR   {w 26.4 l 0.5 nf 3 units 1}
    RFR   {model sky130_fd_pr__res_xhigh_po_0p35 l 7.85 units 1}
    MFXR  {w 6.98 l 1 nf 2 units 1}
    MFYR  {w 6.94 l 4 nf 2 units 1}
    MQR   {w 12.63 l 2 nf 3 units 1}
    MSK   {w 2.9 l 2 nf 1 units 1}
    MFC   {w 6.94 l 4 nf 2 units 1}
    MFD   {w 6.98 l 1 nf 2 units 1}
    CS    {w 29.9 l 29.9 units 3}
    CC    {w 29.1 l 29.1 units 3}
    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 0.95 units 1}
}
