P1dB bias running away at ss_hot
================================

With ant_l moved to the pin side of the ANT block (still the lumped coil),
the p1db bench stopped at ss_hot with "16 dBm did not settle in 6 runs". Every run at +16 dBm
rectified more current than its injection stood for (3.85 uA against
0.68 uA in the first run, 3.12 against 1.70 uA in the sixth), while the
loss rose with each injection from 1.99 to 3.40 dB. The lifted bias takes
gate drive from the on devices, the loss and the swing on the inner nodes
grow, and the junctions rectify still more, so no settled state exists
below 1 dB of compression. Before the move the same level settled at
2.255 dB (0.68 dB of compression), close to the same fold.

The bench now recognises this case: when every run of a level rectifies
more than it injects and the loss rises with the injection until it is
1 dB above the small-signal loss, the level compresses by more than 1 dB
once settled, the sweep stops, and the last settled level is printed as
the lower end of the 1 dB point (see "Settled P1dB"). At ss_hot that is
+15 dBm, where the settled compression is 0.26 dB, against the
specification's +12 dBm (fresh-clone run of commit 82f8e9c, drawn coil).
The p1db bench at the other corners still reaches the +16 dBm ceiling.

The fold was moved by holding ``vb`` rather than by reading it. A sinking
path in the bias block (an hv PMOS from ``vb`` to VSS, biased by a replica
one string unit above the tap, doc/blocks.rst) conducts only once ``vb``
rises about 0.1 V above its settled value, and its local resistance at
2.3 uA is about 40 kohm against the 306 kohm of the passive network. With it
the p1db bench settles +16 dBm at ss_hot at 1.993 dB with 2.4 uA rectified
and no runaway, and the settled 1 dB point lies at +16.7 dBm (attempt 1 in
doc/p1db.rst). The bench itself had to change with it: the old method
scaled the network's response to 1 uA, which a network with a sinking path
does not follow, so each state now comes from an operating point with the
injected current in place.
