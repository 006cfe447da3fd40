EM ports off the ground strip
=============================

The first solve of ant_l as ``layout/ant_l.py`` draws it, with the
substrate tie under the vss stub, read Y11 = (4.5 + j5.0)e-5 S at
2.441 GHz (L -728 nH, second order at 7 um), where the same coil with
plain stubs reads 0.0175 S and 3.72 nH.

``em/polygons.py`` put each port on the outer end of the TopMetal1 shape
that carries its label. The tie's TopMetal1 box (8 um wide) merges with
the vss stub and reaches 2.5 um beyond the ant stub, so the vss port
landed at y -15.5 um and the ant port at y -13 um. ``em/solve.py`` lays
its PEC ground strip along the outermost port end, so the ant port's
plate stopped 2.5 um short of the ground and floated, and the solve
returned the few fF between them.

``em/polygons.py`` now puts every port on one plane, at the feed end
nearest the coil, and cuts away the metal beyond it (20 um2 of the tie's
TopMetal1 in ant_l). The tie's role, the substrate tied to vss, is kept by
the ground strip, which lies on the silicon and is the return of both
ports. ``em/solve.py`` stops when a port edge is off the strip's edge,
and ``tests/test_ant_l_em.py`` checks the plane on the drawn cell.
