Surface-impedance resistance of the top metals
==============================================

EMerge treats each conductor as a surface-impedance boundary that takes
every face as the surface of a half-space. On the measured reference coil
this read R 29% under the measurement and Q 41% over it (1.388 ohm with
the vias and Q 18.2, against 1.955 ohm and Q 12.9 at 2.4 GHz), while L
agreed within 0.3%.
TopMetal2 is 3 um thick, 1.6 skin depths at 2.4 GHz, and the current
fills it from both faces, so a half-space per face puts less resistance
on it than even its dc value.

A single factor on R that matches the measurement at 2.4 GHz (1.43) gave
Q 16.6 at 5 GHz, where 20.0 was measured, because the error of the
half-space model falls as the skin depth shrinks. The correction in
``em/fit.py`` therefore scales the solved metal resistance by the ratio of
a strip fed from both faces to the half-space, per metal and weighted by
each metal's share of the dc loss, and only the remainder (1.067) is
taken from the measurement. With it the reference coil reads Q 12.48 at
2.3 GHz and 20.9 at 5 GHz against the measured 12.5 and 20.0.
