Two-turn antenna coil against the fill-exclusion limit
======================================================

The drawn three-turn coil (w 14u, d at the PCell's minimum of 202.4 um)
resonates the antenna node a little below the band: 3.71 nH, S11 -16.3 dB
and S22 -12.0 dB at ss_hot. A sweep of its inductance at constant Q put the
lowest loss near 0.85 to 0.9 of that, and the three-turn coil cannot be
drawn with less at w 14u. The EM screening in "EM model of ant_l" found
two-turn coils of w 18u to 26u and d 357u to 368u 0.07 to 0.09 dB better at
ss_hot (1.433 dB for w 20u, d 360u, against 1.507 dB).

Drawn with w 20u, d 360u and two turns, the cell failed the kit's DRC on
GFil.i, the largest allowed GatPoly no-fill area of 400 um by 400 um. The
PCell draws its no-fill layers 60 um beyond the TopMetal2 outline, 504 um
across for this coil, so no coil with an outline over 340 um is legal as
the PCell draws it. No two-turn coil within 340 um reaches 3.1 nH, and
three turns at w 12u read 1.518 dB. The three-turn coil at w 14u therefore
stays, and the band stays where that coil puts it. A smaller ANT block to
raise the resonance was tried on the extracted core as well and loses more
than it gains (1.519 dB at 58 um square units, 1.543 dB at 50 um, against
1.507 dB at 64.5 um).
