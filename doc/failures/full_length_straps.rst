Drain-source capacitance of full-length straps
==============================================

The first drawn core strapped every source and drain strip with Metal1 to
Metal3 over its whole 20 um length, with Metal2 and Metal3 widened to
0.62 um. Neighbouring strips belong to the drain and the source, so the
wide straps faced each other across 0.21 um along every finger. Magic put
395 fF between drain and source on each 720 um series device, against
37 fF for the PCell's Metal1 alone. With that layout the TX bench gave
1.39 dB of insertion loss, 25.4 dB of isolation and -11.8 dB of antenna
S11 at tt, against 1.01 dB, 47.6 dB and -31.2 dB for the schematic, so the
isolation limit of 25 dB was nearly lost.

Metal2 and Metal3 now cover only the half of each strip that lies under
its own Metal4 bus, and the other half is Metal1 alone. Adjacent strips
are strapped over opposite halves, so their wide straps no longer face
each other. The drain-source capacitance fell to 54 fF, the TX bench gives
1.19 dB, 44.6 dB and -15.0 dB at tt, and the strap resistance rose from
about 0.2% to about 1% of the finger's on-resistance. Narrowing the straps
to 0.2 um saved only another 2 fF.
