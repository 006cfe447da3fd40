Rectified current read before the off stacks settled
====================================================

The first iteration of the settled p1db bench set only the four clusters of
the bias network (``vb``, the antenna node with the TX inner plate, the TX
shunt return and the RX inner plate) and read the rectified current 8 ns
into each run. The midpoints of the off stacks and the gates behind their
50 kohm resistors also shift when the tone starts, and they relax over 5 to
100 ns. At +16 dBm, ss_hot, schematic core with ant_l at d 220 um, the
substrate current read 1.44 uA at 3.5 ns, 1.03 uA at 6 ns and 0.32 uA at
28 ns while the antenna node's mean and the loss stayed put. With the two
midpoints set near their final values the same state read 0.75, 0.44 and
0.26 uA at 3.5, 6 and 18 ns. Read too early, the current placed the bias
about 30 mV too high. The bench now sets and iterates all eight gates and
both midpoints as well as the clusters.
