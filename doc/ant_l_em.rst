EM model of ant_l
=================

ant_l, the shunt inductor at the antenna pin, is the kit's inductor2 PCell
on TopMetal2 with w 14u, s 2.1u, d 190u and three turns, its cold end at
VSS. It is simulated through the subcircuit ``inductor2`` in
``models/ant_l_em.spice``, named after the kit's device because signoff's
LVS knows the coil in a schematic only by that name. The file is generated
by ``em/fit.py`` from an EM solve of the polygons that ``layout/ant_l.py``
draws into ``build/gds/ant_l.gds`` (cell ant_l, with its stubs and
substrate tie), after the solver's conductor treatment has been checked
against IHP's measured two-turn octagon and corrected. ``make em`` runs the
whole flow outside CI and rewrites the model, the plot below and
``build/em/fit.txt``, which holds the figures of the run, correction and
fit tables below.

At 2.441 GHz, with the cold end and the substrate grounded, the model
fitted to ``build/em/ant_l.6um.json`` gives:

=========== ========= ========= =====
temperature L         R         Q
=========== ========= ========= =====
27 C        3.695 nH  3.743 ohm 15.14
85 C        3.696 nH  4.272 ohm 13.27
=========== ========= ========= =====

The geometry-scaled lumped formula model that the band was first tuned on
gave 3.58 nH, 4.19 ohm and Q 13.1 at 27 C for d 190u, which the PCell does
not draw.

Drawn coil
----------

The PCell does not draw d 190u. For w 14u, s 2.1u and three turns its
minimum inner span is 202.43 um, and it raises any smaller d to that
value, so every d up to 202.43u draws the same coil. ``em/polygons.py``
measures the drawn TopMetal2 the way the kit's LVS deck does (outer extent,
minimum space, inner span as outer extent less the turns), and the
subcircuit's defaults are those values. The LVS deck itself was not run on
the cell.

=============== ============ ==============
parameter       PCell input  drawn (LVS)
=============== ============ ==============
w               14u          14u
s               2.1u         2.097u
d               190u         202.432u
nr_r            3            3
outer extent                 294.82 um
=============== ============ ==============

Beyond the PCell's pins the cell has 12 um TopMetal1 stubs that carry the
labels ant and vss, and a ptap1 substrate tie under the vss stub, stacked
from Metal1 to TopMetal1. They are left out of the solve and belong to the
extracted view (see "Solver set-up").

Solver set-up
-------------

``em/solve.py`` runs EMerge 2.8.9 on two cores in its own venv
(``build/em/venv``, pinned in ``em/requirements.txt``). It reads the merged
TopMetal2 and TopMetal1 polygons and the TopVia2 arrays from the JSON that
``em/polygons.py`` writes from the GDS, never the PCell parameters, and
extrudes them into the stack below. Each via array becomes one solid block,
and its resistance (1.1 ohm per cut over the cuts of the array) is added in
series afterwards, 0.135 ohm for ant_l and 0.122 ohm for the reference
coil.

========================= ================ ================================
layer                     height (um)      material
========================= ================ ================================
silicon                   -283.75 to 0     2 S/m, er 11.9
oxide                     0 to 15.73       er 4.1
TopMetal1                 6.43 to 8.43     0.018 ohm/sq, 2.78e7 S/m
TopVia2                   8.43 to 11.23    solid block per array
TopMetal2                 11.23 to 14.23   0.011 ohm/sq, 3.03e7 S/m
air                       15.73 to 315.73
========================= ================ ================================

Metal thicknesses, sheet resistances and oxide heights are those of the
kit's typical interconnect technology file and its KLayout cross-section
for EM, the silicon that of the kit's openEMS inductor example. The 3.75 um epitaxial layer (5 S/m) is
merged into the substrate and the 0.4 um nitride is left out, both to keep
the second-order solve within memory (doc/failures/em_memory.rst). A
first-order pair of runs of the reference coil shows the epitaxial layer's
weight: 0.4% in L and R.

Conductors are surface-impedance boundaries. The domain extends 150 um
beyond the metal on every side and 300 um above the oxide, and its outer
faces are PEC. Each port is a 50 ohm lumped port from the end of a
TopMetal1 feed (the one that carries the port label, ``ant`` or ``vss``)
down to a PEC ground strip on the silicon beyond the feed ends, so the
substrate returns to the same ground as the ports. Both ports lie on one
plane. For ant_l that plane is the outer edge of the PCell's own pins
(y = -1 um, ``-rd plane=pins``), and ``em/polygons.py`` cuts away what the
cell draws beyond it (356 um2 of TopMetal1: the stubs and the tie's
TopMetal1), which the extracted view carries as wiring. For the reference
coil the plane is the feed end nearest the coil, so that its 57 um feeds
are solved as they were measured. A port that ends short of the ground
strip floats and the solve reads only a few fF
(doc/failures/em_port_plane.rst), so ``em/solve.py`` stops when a port
edge is off the strip's edge. The tie's role, the substrate tied to vss,
is kept by the ground strip, which is the return of both ports. L, R and Q are taken
from 1/Y11 (hot end driven, cold end grounded), and the pi network
(series -1/Y12, shunts Y11 + Y12 and Y22 + Y12) is what the fit uses.

Runs
----

All runs are second order unless stated, with the given element size at
every conductor surface, from ``make em``, and each is named by its file in
``build/em``. L, R and Q are the solver's own, with the vias added and
before the correction.

============================================ ====== ======= ===== ====== ====== ====== ==== ======
run                                          size   tets    GHz   L nH   R ohm  Q      s    GB
============================================ ====== ======= ===== ====== ====== ====== ==== ======
reference_coil.6um (2.3, 2.4, 5 GHz)         6 um   51,622  2.4   1.6748 1.3885 18.19  152  7.7
reference_coil.5um                           5 um   72,358  2.4   1.6761 1.3812 18.30  98   10.0
reference_coil.first_merged, first order     6 um   51,622  2.4   1.6125 1.4474 16.80  12   1.4
reference_coil.first_split, first order      6 um   98,227  2.4   1.6194 1.4531 16.81  20   2.2
ant_l.7um                                    7 um   61,035  2.441 3.7072 2.7893 20.38  73   8.5
ant_l.6um (ten frequencies, 1.2 to 8 GHz)    6 um   80,473  2.441 3.7015 2.7640 20.54  913  12.4
============================================ ====== ======= ===== ====== ====== ====== ==== ======

Refining the mesh moves L by 0.08% and R by 0.5% on the reference coil
(6 to 5 um) and L by 0.15% and R by 0.9% on ant_l (7 to 6 um). The fit
uses the 6 um runs of both coils, so that the correction found on the
reference coil is applied at the same mesh density. The time is wall-clock
time on two threads, including meshing, and the memory is the peak resident
set in GiB. A run is stopped above 13.5 GiB. The ``make em`` that
produced these runs solved both coils and fitted in about 22 minutes of
wall-clock time. In a fresh venv the first run
takes several minutes longer, because numba compiles its kernels once.

Measured reference coil
-----------------------

The reference is IHP's two-turn octagon of the kit's openEMS test case
(SG13_Octagon_L2n0), measured and THRU de-embedded on two dies: TopMetal2
windings 12 um wide and 3 um apart, 200 um across the flats inside and
254 um outside, a TopMetal1 underpass and 57 um TopMetal1 feeds. The
measured figures are typed into ``em/fit.py``. ``em/reference_coil.py``
draws it with the same PCell (w 12u, s 3u, d 200u, two turns), whose
outline matches those dimensions within 0.03 um (200.03 um and 254.02 um
as measured by ``em/polygons.py``). Its feeds are 58 um long from the pins'
outer edge, 1 um more than the test case's, which adds under 0.1% to L and R.

====== ========= =========== ======== =========== ===== ========= ========
GHz    EM L nH   measured L  EM R     measured R  EM Q  corrected measured
                                                        Q         Q
====== ========= =========== ======== =========== ===== ========= ========
2.3    1.6747                1.3530               17.89 12.48     12.5
2.4    1.6748    1.671       1.3885   1.955       18.19 12.91     12.9
5.0    1.7307                2.3795               22.85 20.89     20.0
====== ========= =========== ======== =========== ===== ========= ========

L agrees within 0.3%. R is 29% low and Q 41% high, because the surface
impedance takes each face of a metal as a half-space, while TopMetal2 is
only 1.6 skin depths thick at 2.4 GHz and carries current from both faces
(doc/failures/em_surface_impedance.rst).

Conductor correction
--------------------

The solved series resistance (the real part of -1/Y12, vias excluded) is
multiplied by two factors, and the vias are added after:

* A thickness factor, the resistance of a strip fed from both faces over
  the half-space value, Re[(1+j) coth((1+j) t/2δ)] for each metal, weighted
  by each metal's share of the dc loss. It is 1.379 for the reference coil
  at 2.4 GHz (TopMetal1 13.3% of the loss, ``reference_coil.6um``) and
  1.367 for ant_l at 2.441 GHz (13.0%, ``ant_l.6um``).
* A residual factor of 1.0672, which makes the corrected reference coil
  read its measured R at 2.4 GHz.

The inductance is not corrected: the measured coil reads 0.9978 of the
solved L. The correction is applied in ``em/fit.py`` (``corrected``) to
every frequency of the ant_l run, to its series branch only. The oxide and
substrate branches are taken as solved. With the correction the reference
coil reads Q 12.48 at 2.3 GHz and 20.89 at 5 GHz, against the measured 12.5
and 20.0, so the frequency dependence holds without a second factor.

Subcircuit
----------

=============== ================================================================
port            connection
=============== ================================================================
p               hot end (ant)
m               cold end (vss)
b               substrate, on a net of its own
=============== ================================================================

=============== ========== ========================================================
parameter       default    meaning
=============== ========== ========================================================
w               14u        trace width, as the LVS deck reports the drawn coil
s               2.097u     space between turns
d               202.432u   inner span across the flats
nr_r            3          turns
lscale          1          factor on every inductance
rscale          1          factor on every metal resistance
=============== ========== ========================================================

The series branch is a ladder: r0, the dc resistance of the drawn metal
and vias (2.211 ohm, from a resistive grid of the polygons), then l0, then
two sections of an inductor in parallel with a resistor, for the skin
effect and current crowding, with cw across the whole coil. Each section's
corner frequency R/(2 pi L) is held between 50 MHz and 15 GHz. The first
settles at 277 MHz, the second at 15 GHz, where it adds a loss that rises
with the square of frequency through the band. The upper bound keeps the
ladder's shortest time constant at 10.6 ps: with 30 GHz (5 ps) a slow
detector transient lost its step at the antenna node
(doc/failures/ant_l_ladder_stiffness.rst). Each end has
an oxide capacitor to a substrate node, which has a resistor and a
capacitor to b. Every element is positive, so the subcircuit is passive at
every frequency, and the pytest case evaluates it in ngspice from 1 MHz to
20 GHz as a three-port to show it.

The solve ends at the PCell's pins, and the extracted view
(``layout/ant_l_view.py``) adds the ant stub's capacitance (2.4 fF) as the
wiring outside the subcircuit, so it is counted once.

The metal resistors carry tc1 = 3.9e-3 (aluminium), the substrate resistors
tc1 = 7.3e-3 from the lattice mobility of holes in silicon. At the default
parameters the elements are exactly the fit. Other parameters scale them:
inductances by the modified Wheeler expression for an octagon, metal
resistances by trace length over width, and the oxide and substrate
branches by trace area, so a coil entered with another diameter or turn
count simulates as such.

The ladder is held to the dc resistance and to the corrected solve, with
the resistance fitted from 2 GHz up and the band points weighted three
times. Fit against the corrected ``build/em/ant_l.6um.json`` run, 27 C:

====== ======== ======= ====== ======= ======= ===== ===== ======
GHz    EM L nH  fit L   dL %   EM R    fit R   EM Q  fit Q dQ %
====== ======== ======= ====== ======= ======= ===== ===== ======
1.2    3.5791   3.5224  -1.58  2.902   2.923   9.30  9.09  -2.27
2.3    3.6772   3.6670  -0.28  3.622   3.614   14.67 14.66 -0.07
2.4    3.6934   3.6866  -0.18  3.710   3.704   15.01 15.01 -0.03
2.441  3.7003   3.6949  -0.15  3.748   3.743   15.14 15.14 -0.01
2.5    3.7107   3.7072  -0.09  3.803   3.800   15.33 15.33 -0.00
2.6    3.7293   3.7290  -0.01  3.902   3.901   15.61 15.62 +0.01
3.5    3.9547   3.9831  +0.72  5.078   5.135   17.13 17.06 -0.41
5.0    4.6516   4.7360  +1.82  9.156   9.461   15.96 15.73 -1.47
6.5    6.1840   6.3622  +2.88  21.492  22.371  11.75 11.62 -1.16
8.0    10.7516  11.1456 +3.66  88.476  90.001  6.11  6.22  +1.91
====== ======== ======= ====== ======= ======= ===== ===== ======

In the band the fit is within 0.28% in L and 0.07% in Q. Towards the
coil's self-resonance the error in L grows to 3.7%, and at 1.2 GHz, below
the points whose resistance is fitted, L is 1.6% and Q 2.3% low.

.. figure:: ant_l_em.png

   L and Q of ant_l against frequency, hot end driven, cold end and
   substrate grounded, 27 C: the corrected ``build/em/ant_l.6um.json`` run
   (points) and ``inductor2`` (line), from ``make em``.

Retune screening
----------------

The band was retuned at ss_hot on the drawn coil. The screening below was
run on an earlier solve of the same cell with its ports at the ends of the
stubs (3.707 nH, 3.800 ohm, Q 14.96 at 27 C), which reads within 0.3% of
the subcircuit above in L and 1.5% in R. With that subcircuit, L and R
scaled together (Q held) move the sp_tx figures at ss_hot
on the extracted core as follows (lscale and rscale both set to the
scale):

======= ====== ====== ======
scale   IL dB  S11 dB S22 dB
======= ====== ====== ======
0.85    1.481  -22.2  -14.3
0.90    1.484  -19.6  -13.4
0.95    1.493  -17.7  -12.6
1.00    1.507  -16.3  -12.0
1.05    1.525  -15.1  -11.5
======= ====== ====== ======

At three turns and w 14u the PCell cannot draw less inductance, because d
is at its minimum. Other geometries were therefore drawn with a modified
Wheeler inductance of 0.86 to 0.88 of the drawn coil's, each with d on the
PCell's 0.01 um grid and at or above its minimum (``inductor_minD`` in the
kit's ``utility_functions.py``). Every candidate's TopMetal2 was checked
after drawing: one polygon per turn, no hole, and no width, space or notch
below the PCell's w and s. Each was drawn by a copy of ``layout/ant_l.py``
outside the repository with only ``PCELL`` changed, so the stubs, tie and
port plane are those of ant_l, and solved at 2.441 GHz:

.. code-block:: sh

   klayout -zz -rd gds=$SCRATCH/t2w18.gds -r $SCRATCH/t2w18.py
   klayout -zz -r em/polygons.py -rd gds=$SCRATCH/t2w18.gds -rd cell=ant_l \
     -rd ports=ant,vss -rd out=$SCRATCH/t2w18.geometry.json
   build/em/venv/bin/python em/solve.py $SCRATCH/t2w18.geometry.json \
     $SCRATCH/t2w18.7um.json --size 7 --frequencies 2.441
   .venv/bin/python em/screen.py --runs build/em --baseline build/em/ant_l.7um.json \
     --model models/ant_l_em.spice $SCRATCH/t3w12.7um.json $SCRATCH/t2w18.7um.json \
     $SCRATCH/t2w20.7um.json

``em/screen.py`` applies the correction of ``em/fit.py`` (thickness
factor and the residual factor 1.0672 from ``reference_coil.6um``) and
gives L, R and Q at 2.441 GHz and 27 C, hot end driven, cold end and
substrate grounded. It also gives lscale and rscale, the candidate's L and
R over those of the drawn coil on the same mesh. The two-turn coils of
w 22u and wider were stopped at the 13.5 GiB limit at 7 um (97,000 to
110,000 tetrahedra), so they were solved at 8 um against the drawn coil at
8 um (``--size 8``). On w 18u and 20u, solved on both meshes, the scales at
7 and 8 um agree within 0.1%.

Insertion loss, S11 and S22 come from the sp_tx bench at ss_hot, run from
the worktree after ``make build``, with lscale and rscale on the
``.subckt inductor2`` line of a scratch copy of ``models/ant_l_em.spice``
in place of the committed file:

.. code-block:: sh

   signoff sim signoff/wanswitch.toml sp_tx --corner ss_hot --out $SCRATCH/t2w18

====================== ==== ======== ======== ======= ===== ===== ===== ====== ====== ===== ====== ====== =======
geometry (nr_r x w, d) mesh outer um area mm2 Wheeler L nH  R ohm Q     lscale rscale IL dB S11 dB S22 dB IL dB
                                                                                                          matched
====================== ==== ======== ======== ======= ===== ===== ===== ====== ====== ===== ====== ====== =======
3 x 14u, 190u (drawn)  7 um 294.82   0.0869   1.000   3.718 3.838 14.86 1      1      1.507 -16.3  -12.0  1.507
3 x 12u, 177u          7 um 257.44   0.0663   0.875   3.222 3.578 13.81 0.8667 0.9324 1.503 -21.4  -13.9  1.518
2 x 18u, 357u          7 um 433.22   0.1877   0.873   3.160 2.805 17.27 0.8499 0.7310 1.440 -21.8  -14.3  1.439
2 x 20u, 360u          7 um 444.22   0.1973   0.870   3.130 2.701 17.77 0.8418 0.7037 1.433 -22.2  -14.5  1.430
2 x 22u, 363u          8 um 455.22   0.2072   0.867   3.105 2.645 18.00 0.8349 0.6828 1.428 -22.5  -14.6  1.423
2 x 24u, 366u          8 um 466.22   0.2174   0.865   3.088 2.587 18.31 0.8303 0.6678 1.424 -22.7  -14.8  1.419
2 x 26u, 368u          8 um 476.22   0.2268   0.861   3.064 2.536 18.53 0.8239 0.6547 1.422 -23.0  -14.9  1.415
====================== ==== ======== ======== ======= ===== ===== ===== ====== ====== ===== ====== ====== =======

Every geometry has s 2.1u. The area is the outer span squared, the square
that the coil occupies. L, R and Q of the 8 um rows are on that mesh,
where the drawn coil reads 3.719 nH, 3.874 ohm and Q 14.72. S22 is that
of the TX port. Isolation stays at 43.7 to 43.8 dB.

Scaling the ladder leaves the oxide and substrate branches and the
winding capacitance of the drawn coil in place, so the scaled subcircuit
does not read the candidate's own L and R at 2.441 GHz exactly (for three
turns at w 12u, R is 4.8% low). The last column is the same bench with the
matched scales that ``em/screen.py --model`` prints, with which the
subcircuit itself, hot end driven and the rest grounded as in ant_l, reads
the candidate's L and R at 2.441 GHz (for three turns at w 12u lscale
0.8741 and rscale 0.9856). They move the two-turn coils by at most
0.006 dB, and three turns at w 12u by 0.015 dB, which puts that coil above
the drawn one. The candidates' larger oxide and substrate area (1.7 times
for two turns at w 22u) is counted only at 2.441 GHz, through L and R, and
not across the band.

The EM inductance of the two-turn coils is 2.6 to 4.3% under the ratio
that the modified Wheeler expression predicts, and that of three turns at
w 12u 1% under it.

The two-turn coils lose 0.07 to 0.09 dB less, but none of them passes the
kit's DRC as the PCell draws it: the PCell's no-fill layers reach 60 um
beyond the TopMetal2 outline, and GFil.i allows a GatPoly no-fill area of
at most 400 um by 400 um, so no outline over 340 um is legal (the two-turn
coil at w 20u, d 360u drew 504 um of no-fill and failed GFil.i). No
two-turn coil within 340 um reaches 3.1 nH, and three turns at w 12u lose
more than the drawn coil. The drawn three-turn coil at w 14u therefore
stays (doc/failures/ant_l_two_turn_nofill.rst).

Tests
-----

``tests/test_ant_l_em.py`` reads the PCell parameters from the model's
first lines and compares them with the ``PCELL`` literal of
``layout/ant_l.py``, and fails when they differ or when either is missing
or garbled. It runs the subcircuit in ngspice for passivity, for L, R and
Q at 2.441 GHz against the fitted values in the header, for the dc
resistance's temperature coefficient, and for the change of L with d,
nr_r and lscale. It also draws the cell with ``layout/ant_l.py``, runs
``em/polygons.py`` on it and checks that both ports end on one plane at the
stubs' 14 um width, with nothing of TopMetal1 beyond. ``em/fit.py`` refuses
to write the model when ``layout/ant_l.py`` exists and its ``PCELL``
differs from the PCell in the solved GDS.
