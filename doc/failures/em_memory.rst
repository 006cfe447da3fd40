EM solve memory
===============

The first EMerge runs of the measured reference coil did not reach the
solver. EMerge's mesh code builds a dense int32 table of nodes by nodes
only to look up the edges of each triangle, which asked for 99 GB at
163,000 nodes (first order, the epitaxial layer meshed at its own
thickness). ``em/solve.py`` now hands that module a sorted-key table with
the same indexing, and the same mesh then solved in 7.6 GB.

The second-order solve of that mesh was stopped by the solver's own memory
watch at 13.5 GB, during the PARDISO factorization of 589,000 unknowns. Of
the 98,000 tetrahedra, 24,000 lay in the 3.75 um epitaxial layer and
24,000 in the substrate below it, whose size the layer's fine mesh set.
The epitaxial layer is now merged into the substrate (2 S/m from the top
of the silicon). A first-order pair of runs of the reference coil with and
without the separate layer differs by 0.4% in L and R (table in
doc/ant_l_em.rst), and the second-order solve of the merged stack needs
7.7 GB for the reference coil and 11.3 GB for ant_l at 6 um.
