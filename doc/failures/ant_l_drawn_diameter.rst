Drawn diameter of ant_l
=======================

ant_l was tuned as the lumped model at d 190u, w 14u, s 2.1u and three
turns (3.58 nH at 2.441 GHz). The inductor2 PCell's smallest d for that
width, space and turn count is 202.4 um, and it draws that without a
warning, so the drawn coil has an inner span of 202.4 um and a TopMetal2
outline of 294.82 um across. The kit's LVS deck reports it as d 202.432u,
and the lumped model gives 3.85 nH there.

The schematic now carries the coil as the deck reads it, the extracted view
is measured from the drawn turns, and the stand-in subcircuit passes d
unchanged to the lumped model, so every bench simulates the drawn coil. With
it sp_tx at ss_hot (extracted core) reads 1.571 dB, 43.85 dB and S11
-15.60 dB, against 1.560 dB, 43.83 dB and -17.49 dB with the lumped coil at
d 190u. The band is to be retuned on the drawn coil. A requested d at or
above the PCell's minimum avoids the silent change.
