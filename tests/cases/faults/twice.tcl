# sizes file with MNR on two lines
set sizes {
    MNR   {w 13.46 l 0.5 nf 2 units 1}
    MFYR  {w 2 l 4 nf 1 units 1}
    MNR   {w 13.46 l 0.5 nf 2 units 1}
}
