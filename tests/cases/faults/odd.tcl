# sizes file whose dict has a device without values
set sizes {
    MNR   {w 13.46 l 0.5 nf 2 units 1}
    MFYR
}
