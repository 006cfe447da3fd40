Floating substrate of ant_l
===========================

A bare inductor2 cell passes LVS only with the coil's third terminal on a
net of its own, because the kit's deck takes that terminal from the
substrate under the coil, and nothing in the cell ties it. In simulation
the coil's substrate branch then floats, and the lumped model reads Q 13.84
at 2.441 GHz and 27 C against 13.25 with that terminal at VSS. The cell now
has a ptap1 under the vss stub, stacked up to TopMetal1, so the deck puts
the third terminal on vss and the schematic carries vss there too.
