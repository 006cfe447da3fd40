RF design of the switch core
============================

The switch core (``sw_core``) is a series-shunt SPDT of sg13_hv_nmos stacks
with the body at VSS. Every RF node is biased at ``vb`` (VDD33/3) through
rhigh feeds, and each gate is fed through its own 50 kohm rhigh resistor, so
that it follows its channel at RF. The antenna inductor (``ant_l``) runs
from the ANT pin to VSS on the pin side of the ANT DC block and resonates
the shunt capacitance of the antenna node and of the on path through it. The core is drawn
(see "Drawn switch core"), and every RF row of the specification is judged
on its extraction.

Devices
-------

The two arms are mirror images about ``ant_n``. Sizes are per device.

================================= ============================== ============================================
device                            size                           reason
================================= ============================== ============================================
series stack, 2 per arm           36 fingers of 20u, L 0.45u     about 4.6 ohm at ss_hot, strap under 1%
shunt stack, 2 per arm            4 fingers of 20u, L 0.45u      isolation above 40 dB, light load when off
gate resistor, 1 per device       rhigh 0.5u x 16.8u, 50 kohm    gate floats at RF
drain-source resistor, 1 per dev. rhigh 0.5u x 16.8u, 50 kohm    off-stack midpoints held at ``vb``
node feeds (ANT, TX, RX)          rhigh 0.5u x 6.66u, 20 kohm    0.5 us with a 25 pF block
shunt return feeds                rhigh 0.5u x 6.66u, 20 kohm    bias of the shunt returns
DC blocks (ANT, TX, RX)           cap_cmim 129u x 129u, 25 pF    -j2.6 ohm in band, bottom plate on the port
shunt returns                     cap_cmim 82u x 82u, 10 pF      -j6.5 ohm in band
ant_l inductor, ANT pin to VSS    w 14u, s 2.1u, d 202.4u, 3 t.  3.7 nH, Q 15.0 at 2.441 GHz, 27 C (EM)
================================= ============================== ============================================

Finger form
-----------

The sg13_hv_nmos model scales its body network and gate resistance with
the finger count of an instance (RBULK = NF x RBULKO, with rbulko = 0.002
ng/w), while Magic extracts one device per finger and netgen merges
parallel devices without comparing ng. The schematic therefore describes
each device exactly as it is drawn: one single-finger kit instance per
finger, with the junction areas and perimeters that Magic reports for the
shared diffusions of a multi-finger PCell.

=============== ====== ======== ====== ========
finger          ad     pd       as     ps
=============== ====== ======== ====== ========
interior        3.8p   20.38u   3.8p   20.38u
outer (two)     3.8p   20.38u   6.8p   40.68u
=============== ====== ======== ====== ========

In this form the body network scales with the total width, so the finger
width hardly moves the loss. With 600 um series devices, shunt devices of
100 um (80 um with 20 um fingers) and ant_l at d 260u, sp_tx at ss_hot on
the schematic gave:

============ ============ ======= ======= =======
finger width fingers      IL dB   iso dB  S11 dB
============ ============ ======= ======= =======
10 um        60           1.41    49.4    -24.3
20 um        30           1.40    48.6    -24.6
25 um        24           1.41    49.4    -24.4
50 um        12           1.43    49.6    -23.9
============ ============ ======= ======= =======

The finger width was then set by the strap resistance. A 20 um strip with
Metal1 to Metal3 over the half under its bus adds about 1.75 ohm to a
finger of about 166 ohm at ss_hot, about 1% (the estimate is in "Drawn
switch core"). The capacitance-only extraction leaves this resistance out,
so the loss figures are low by about 0.01 dB.

Width sweep
-----------

The widths were swept at ss_hot (mos_ss, res_wcs, cap_wcs, 85 C, VDD33
3.0 V) on the sp_tx deck with the schematic core in its drawn form, 20 um
fingers, shunt devices of 4 or 6 fingers and ant_l at w 14u, 3 turns. Each
entry is the worst value in band.

======== ======= ========= ======= ======= =======
series   shunt   ant_l d   IL dB   iso dB  S11 dB
======== ======= ========= ======= ======= =======
480u     80u     260u      1.60    50.3    -21.8
480u     80u     300u      1.53    50.3    -22.8
600u     80u     220u      1.51    48.7    -23.1
600u     80u     260u      1.40    48.6    -24.6
600u     120u    260u      1.41    50.1    -24.2
720u     80u     200u      1.44    47.3    -26.4
720u     80u     220u      1.37    47.2    -28.0
720u     80u     240u      1.34    47.2    -21.6
840u     80u     200u      1.35    46.1    -24.8
840u     80u     220u      1.33    46.1    -19.2
960u     80u     200u      1.35    45.1    -17.9
======== ======= ========= ======= ======= =======

Series devices of 720 um were chosen. Wider devices gain a few hundredths
of a dB and give up S11 and isolation, and every finger adds a device to
each transient bench. The shunt width costs almost no loss at 80 um.

The extraction adds about 1.5 pF of wiring, most of it the bottom plates of
the DC blocks (141 fF on each port), so ant_l was retuned on the extracted
core. sp_tx, extracted core:

========= ================== ==================
ant_l d   ss_hot IL, S11 dB  tt IL, S11 dB
========= ================== ==================
180u      1.60, -23.9        1.19, -24.4
190u      1.57, -20.2        1.17, -20.5
200u      1.57, -17.8        1.17, -18.0
210u      1.57, -16.1        1.18, -16.3
220u      1.59, -14.8        1.19, -15.0
========= ================== ==================

d 190u keeps the lowest loss with S11 near -20 dB at both corners.

Schematic against extracted
---------------------------

With ant_l tuned on the schematic (d 220u), the extracted core lost
0.18 dB more than the schematic at tt (1.19 against 1.01 dB). Removing the
extracted wiring capacitance from the extracted netlist gave 1.00 dB, so
the devices agree and the difference is wiring. The DC blocks' bottom
plates carry 0.16 dB of it: the kit's cap_cmim model leaves that
capacitance to extraction, and the sign-off refuses parasitic elements in
the schematic of a drawn cell. With ant_l retuned on the extraction
(d 190u) the two views agree within 0.04 dB at tt::

   signoff sim -j 4 signoff/wanswitch.toml sp_tx sp_rx --corner tt,ss_hot,ss_cold,ff_hot
   signoff sim -j 4 --schematic signoff/wanswitch.toml sp_tx sp_rx --corner tt,ss_hot,ss_cold,ff_hot

======== ======================= =======================
corner   extracted IL, iso, S11  schematic IL, iso, S11
======== ======================= =======================
tt       1.17, 44.6, -20.5       1.13, 47.7, -20.7
ss_hot   1.57, 43.8, -20.2       1.50, 47.3, -21.9
ss_cold  1.13, 44.6, -19.4       1.06, 47.5, -22.1
ff_hot   1.28, 44.6, -21.8       1.27, 48.0, -19.5
======== ======================= =======================

TX and RX modes agree within 0.01 dB. Isolation is about 3 dB lower on the
extraction, which adds about 54 fF of drain-source coupling across each
series device.

Antenna inductor
----------------

ant_l is drawn from the kit's inductor2 PCell (three turns of 14 um on
TopMetal2, inner span 202.4 um) and simulated through ``inductor2`` in
``models/ant_l_em.spice``, a passive ladder fitted to an EM solve of the
drawn polygons. The drawing, its checks and its extracted view are in
doc/ant_l.rst, and the EM runs, their check against IHP's measured coil
and the fit in doc/ant_l_em.rst. The coil sits on the pin side of the ANT
block with its cold end at VSS, where it resonates the switch's capacitance
through the 25 pF block and is the pin's ESD path (doc/esd.rst). Before it
was drawn the coil was a lumped formula model at d 190u, which the PCell
cannot draw at three turns of 14 um.

Sensitivity of ant_l
--------------------

The inductance was scaled by 0.9 and 1.1, and the series resistance
doubled (Q about halved), through the ``lscale`` and ``rscale`` parameters
of the coil's subcircuit, on the extracted core and the drawn coil at
ss_hot::

   signoff sim signoff/wanswitch.toml sp_tx --corner ss_hot
   .venv/bin/python -m wanswitch.sensitivity tx ss_hot

=========== ======= ======= =======
case        IL dB   iso dB  S11 dB
=========== ======= ======= =======
nominal     1.50    43.8    -16.4
L -10%      1.51    43.8    -19.9
L +10%      1.52    43.8    -14.2
Q halved    1.75    44.0    -16.7
=========== ======= ======= =======

These runs are at commit 6580d07. ``lscale`` scales the inductances alone, so the two L cases also move Q by
10%. S11 and the loss hold in every case, and halving the Q of the drawn
coil uses up 0.25 dB of the 0.30 dB margin at ss_hot.

Retune on the drawn coil
------------------------

The band was tuned on the lumped coil at d 190u, which the PCell cannot
draw. On the drawn coil (3.70 nH, Q 15.1 at 27 C) the resonance sits a
little below the band, and a constant-Q sweep of its inductance puts the
least loss at about 0.85 to 0.9 of it (doc/ant_l_em.rst, "Retune
screening"). No legal PCell geometry reaches that without losing Q or
breaking the fill-exclusion rule GFil.i, and a smaller ANT block loses
more than it gains (doc/failures/ant_l_two_turn_nofill.rst), so the drawn
coil stays. The figures of the sign-off on it are in the README.

Bench methods
-------------

The RF benches instantiate ``wanswitch_analog`` and set the mode through
sg13g2_buf_1 cells on VDD12, with the bias enabled and the precharge off.

========= ==================================================================
bench     method
========= ==================================================================
sp_tx     ngspice ``sp``, 36 points over 2.400 to 2.4835 GHz, ports 1 ANT,
sp_rx     2 TX and 3 RX, 50 ohm. The post reads the raw file with
          scikit-rf, refuses a network whose off throw passes at least as
          much as its on throw, prints the worst value in band and writes
          a Touchstone file beside the raw file.
ripple    three transients of 150 ns with a 50 ps step limit, trap at
          reltol 1e-3 (no ripple, 20 mV at 10 MHz on VDD33, then on VDD12) under
          a 0 dBm carrier. DC, the carrier, its second and third harmonics,
          both sidebands and the 10 MHz term are fitted at ANT over 50 to
          150 ns. The run without ripple must read below -80 dBc or the
          post fails.
========= ==================================================================

The ripple window was checked against longer runs on the extracted core.
At tt a run of 800 ns fitted over 600 to 800 ns read -84.06 dBc for the
VDD33 sideband. The 350 ns runs of the sign-off run at commit 050ad26 read,
fitted over three windows of the same runs:

========= ============ ============ ============ ====================
corner    250-350 ns   100-200 ns   50-150 ns    floor, 50-150 ns
========= ============ ============ ============ ====================
tt        -84.10       -83.95       -84.13       -118.1
ss_hot    -78.80       -78.79       -78.75       -117.5
ss_cold   -83.60       -83.47       -83.56       -117.2
ff_hot    -82.83       -82.73       -82.80       -118.3
========= ============ ============ ============ ====================

The 50 to 150 ns window reads within 0.05 dB of the latest window at every
corner, so the bench stops at 150 ns. These runs used the header's gear
at a 25 ps step limit. With gear at 50 ps the floor rose to -73 dBc at tt
and -77 dBc at ss_hot, above the sidebands themselves, and an earlier
window of 200 to 300 ns read -75.2 dBc at a 40 ps step with a floor of
-86.0 dBc, so gear's step, not the window, set that figure. Trap does not
damp the carrier as gear does. Runs of the deck at tt with ``ngspice -b``
(the figures are the VDD33 and VDD12 sidebands and the floor, in dBc; the
iterations are those of one of the three transients):

============== ========= ========= ========= ============
method, step   VDD33     VDD12     floor     iterations
============== ========= ========= ========= ============
gear, 25 ps    -84.13    -109.5    -118.1    not counted
trap, 25 ps    -84.15    -113.2    -118.3    18,337
gear, 35 ps    -79.06    -83.1     -90.6     15,916
trap, 40 ps    -84.18    -112.4    -117.3    11,764
trap, 50 ps    -84.28    -114.3    -112.4    9,650
============== ========= ========= ========= ============

The bench uses trap at 50 ps, the longest step at which the fit still
resolves the carrier's third harmonic (it needs under 55 ps); the VDD33
sideband reads within 0.15 dB of gear at 25 ps. Starting the window at
20 ns instead of 50 ns moved the VDD33 sideband by 1 dB, so the window stays
at 50 to 150 ns. In the fresh-clone CI run of commit 4252d99 the floors read -112.4
(tt), -110.5 (ss_hot), -122.3 (ss_cold) and -112.4 dBc (ff_hot), and the
VDD33 sideband -84.28, -78.86, -83.72 and -82.74 dBc, within 0.16 dB of the
gear runs in the table of windows above.

The p1db bench and its validation are described in "Settled P1dB".

``make sp CORNER=ss_hot MODE=tx VIEW=ext`` runs sp_tx through signoff and
prints insertion loss, isolation, S11 and the S22 of the throw in use at
2.402, 2.441 and 2.480 GHz, tagged with the view that was simulated
(``VIEW=sch`` for the schematic, ``VIEW=model`` for the behavioural model).
The run is kept in build/runs/sp_tx_ss_hot_ext.

The sp benches print ``s22_db``, the worst match in band of the throw in
use (TX in sp_tx, RX in sp_rx), beside the judged figures. No row of the
specification limits it. In the fresh-clone ``.ci/run`` of commit 82f8e9c
(extracted core, drawn coil) it reads -13.1 dB at tt, -12.1 dB at ss_hot,
-12.7 dB at ss_cold and -13.3 dB at ff_hot, the same within 0.01 dB in
both modes.
