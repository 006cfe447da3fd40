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
balancing capacitor, 1 per arm    cap_cmim 6u x 6u, 55 fF        off shunt stack splits its swing evenly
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

Off-stack balancing
-------------------

An off stack divides its RF voltage by the capacitances around its
midpoint. The midpoint of a shunt stack carries the junctions of both
devices and its wiring to VSS, about 55 fF at tt, against about 10 fF of
drain-source capacitance in each off device. Left alone, the midpoint
follows the return end and the upper device (``m_tx_sh1`` at ``tx_n``,
``m_rx_sh1`` at ``rx_n``) takes about 86% of the stack's swing.
Capacitance across the upper device equal to the midpoint's capacitance
to VSS makes the two halves equal. Capacitance across the lower device
would make the split worse.

The value was found with an ideal capacitor across ``m_tx_sh1`` on the
extracted core of bd30b12 in TX mode, swept in an ac run of the whole
circuit at 2.441 GHz. The split is even at 55.5 fF at tt and at 59 fF at
ss_hot. Each arm therefore has one 6 um square cap_cmim (``c_bal_tx``,
``c_bal_rx``) from the throw node to the shunt midpoint. The kit's model gives it 55.0 fF at cap_typ (1.5 fF/um2
and 0.04 fF/um of edge) and 60.4 fF at cap_wcs, the capacitor corner of
ss_hot. It is a single unit, so the schematic gives it exactly as drawn.
On the extraction of 02ce5f4 the same ac run gives the upper device 49.9%
of the swing at tt and 49.3% at ss_hot.

The split at +16 dBm was taken from a transient of the whole circuit at
ss_hot on the extracted core: TX mode, +16 dBm available at 2.441 GHz from
a 50 ohm source into TX, ANT and RX on 50 ohm, 8 ns from the DC operating
point with the tone ramped over the first nanosecond, measured over the
last 8 RF cycles. The deck is a level deck of the p1db bench (``signoff
sim signoff/wanswitch.toml p1db --corner ss_hot``) run without its initial
state. Without the sinking path on ``vb`` the p1db bench found no settled
state at +16 dBm at ss_hot before or after the change (that level ran away),
so the operating point stood in for it. With the sinking path the level
settles, and its device voltages are in doc/stress.rst. The share is
the drain-source peak-to-peak swing of a device over that of its stack,
and the gate voltages are the worst over the cycles.

======== ======== ======== ============ ============= =============
device   commit   share    vds pp V     gate to       gate to
                                        upper node V  lower node V
======== ======== ======== ============ ============= =============
m_tx_sh1 bd30b12  86.5%    3.35         -2.58         -1.24
m_tx_sh2 bd30b12  13.6%    0.53         -1.21         -1.03
m_tx_sh1 02ce5f4  49.2%    1.90         -2.38         -1.35
m_tx_sh2 02ce5f4  50.8%    1.96         -1.84         -1.17
m_rx_se1 02ce5f4  85.3%    2.67         -2.18         -1.12
m_rx_se2 02ce5f4  14.7%    0.46         -1.17         -1.03
======== ======== ======== ============ ============= =============

The TX shunt stack swings 3.87 V peak to peak and the off RX series stack
(``ant_n`` to ``rx_n``) 3.14 V. The RX series figures of bd30b12 are the
same within 0.01 V. Started instead from the p1db bench's first estimate
of the +16 dBm state (``vb`` at 1.19 V), the shares move by less than one
point and the shunt gate voltages grow by about 0.3 V: ``m_tx_sh1``
reaches -2.89 V before and -2.69 V after, and ``m_rx_se1`` reaches
-2.30 V.

The worst gate voltage falls by only 0.2 V. It comes at the positive peak
of ``tx_n`` (3.1 V), and the off gate, held at 0 V through its resistor
and loaded by its capacitance to the body, follows only about 45% of its
channel's swing. The series stacks are left as they are. By the same rule
they would need about 0.5 pF each, which would load ``ant_n`` and cost
isolation.

The capacitors load the throw nodes through the off shunt stack. Worst in
band at ss_hot on the extracted core (``make sp CORNER=ss_hot MODE=tx
VIEW=ext`` and ``MODE=rx``, which agree within 0.01 dB):

======== ======= ======= ======= =======
commit   IL dB   iso dB  S11 dB  S22 dB
======== ======= ======= ======= =======
bd30b12  1.503   43.78   -16.36  -12.05
02ce5f4  1.527   43.80   -16.00  -11.70
======== ======= ======= ======= =======

The loss rises by 0.025 dB and isolation holds. The sign-off of the core
alone (``signoff run signoff/sw_core.toml``) gives core_iso 44.69 dB at
bd30b12 and 44.74 dB at 02ce5f4, both at ss_hot. The p1db bench at ss_hot
prints +15 dBm on both commits, with the settled loss at +15 dBm rising
from 1.748 to 1.780 dB.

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
