RF design of the switch core
============================

The switch core (``sw_core``) is a series-shunt SPDT of sg13_hv_nmos stacks
with the body at VSS. Every RF node is biased at ``vb`` (VDD33/3) through
rhigh feeds, and each gate is fed through its own 50 kohm rhigh resistor, so
that it follows its channel at RF. The antenna inductor (``ant_l``)
resonates the shunt capacitance of the antenna node and of the on path, and
feeds the antenna node from a decoupled point at ``vb``. All figures below
are from the schematic view with the wire loads of ``wanswitch_analog``.

Devices
-------

The two arms are mirror images about ``ant_n``. Sizes are per device.

================================= ============================== ============================================
device                            size                           reason
================================= ============================== ============================================
series stack, 2 per arm           W 600u, L 0.45u, 4 fingers     5.5 ohm each at ss_hot, low body resistance
shunt stack, 2 per arm            W 100u, L 0.45u, 2 fingers     isolation above 50 dB, light load when off
gate resistor, 1 per device       rhigh 0.5u x 16.8u, 50 kohm    gate floats at RF
drain-source resistor, 1 per dev. rhigh 0.5u x 16.8u, 50 kohm    off-stack midpoints held at ``vb``
node feeds (ANT, TX, RX)          rhigh 0.5u x 6.66u, 20 kohm    0.5 us with a 25 pF block
shunt return feeds                rhigh 0.5u x 6.66u, 20 kohm    bias of the shunt returns
DC blocks (ANT, TX, RX)           cap_cmim 129u x 129u, 25 pF    -j2.6 ohm in band, bottom plate on the port
shunt returns                     cap_cmim 82u x 82u, 10 pF      -j6.5 ohm in band
ant_l inductor                    w 14u, s 2.1u, d 260u, 3 turns 5.15 nH, Q 13.5 at 2.44 GHz
ant_l cold-end capacitor          cap_cmim 82u x 82u, 10 pF      AC ground of the cold end
ant_l cold-end feed               rhigh 0.5u x 6.66u, 20 kohm    bias of the cold end
================================= ============================== ============================================

Body resistance
---------------

The kit's sg13_hv_nmos model places a body network (``rbulko`` and
``rwello``, both 0.002 ng/w ohm) between the junctions and the body pin.
Every junction of the switch therefore reaches VSS through a resistance set
by the finger width. ``rbulko`` alone is about 200 ohm for a 10 um finger
and 13 ohm for a 150 um finger. With narrow fingers this turns the junction capacitance into
a shunt loss that the plan's budget did not hold. The table gives the
lowest loss that a lossless match can reach (maximum available gain) for one
series stack of two 500 um devices at ss_hot. A lossless 13 ohm series
resistor alone would lose 1.06 dB.

=========== ============= =====================
fingers     finger width  loss, matched (dB)
=========== ============= =====================
2           250 um        0.93
5           100 um        1.17
10          50 um         1.47
25          20 um         1.96
50          10 um         2.10
100         5 um          1.83
250         2 um          1.34
500         1 um          1.05
=========== ============= =====================

Fingers of 150 um were taken as a compromise between this loss and a device
that can still be folded in layout. The gate of each finger is held through
50 kohm, so the gate resistance of a long finger does not matter.

Width sweep
-----------

The widths were swept at ss_hot (mos_ss, res_wcs, cap_wcs, 85 C, VDD33
3.0 V) on a testbench of ``sw_core`` and ``ant_l`` alone, with DC gate
drive at VDD33 and 0 V, ``vb`` at VDD33/3, the DC blocks and the shunt
returns in place, and three 50 ohm ports in an ngspice ``sp`` run of
8 points over 2.400 to 2.4835 GHz. Each entry is the worst value in band in
TX mode (RX mode gives the same figures, since the arms are mirrored).

Series finger count at W 500u, shunt W 300u, inductor w 7u, d 190u, 4 turns:

======== ============ ======= ======= =======
fingers  finger width IL dB   iso dB  S11 dB
======== ============ ======= ======= =======
5        100 um       1.93    62.5    -21.0
10       50 um        2.12    60.9    -24.8
20       25 um        2.42    56.1    -29.7
======== ============ ======= ======= =======

Where the loss goes, at series W 500u in 5 fingers, shunt W 100u, inductor
w 10u, d 200u, 4 turns (each line removes one contribution):

========================================== =======
case                                       IL dB
========================================== =======
complete                                   1.83
ideal 6.4 nH inductor                      1.58
no off arm and no off shunt stack          1.74
both                                       1.50
========================================== =======

Series width with 100 um fingers and the inductor retuned (shunt W 100u,
inductor w 10u, 4 turns, the best inner diameter of 120 to 210 um):

========= ======== ======= ======= =======
series W  fingers  IL dB   iso dB  S11 dB
========= ======== ======= ======= =======
500u      2        1.74    56.1    -17.8
500u      4        1.78    57.2    -19.7
700u      2        1.70    53.7    -17.6
700u      4        1.74    54.8    -15.7
900u      2        1.80    52.1    -15.9
900u      4        1.85    53.1    -18.3
========= ======== ======= ======= =======

Final neighbourhood, series in 4 fingers, shunt W 100u in 2 fingers,
inductor w 14u, 3 turns:

========= ======== ======= ======= =======
series W  d        IL dB   iso dB  S11 dB
========= ======== ======= ======= =======
550u      240u     1.78    56.6    -26.0
550u      260u     1.74    56.5    -29.9
550u      280u     1.72    56.5    -25.0
600u      240u     1.73    55.9    -34.9
600u      260u     1.70    55.9    -25.9
600u      280u     1.69    55.9    -21.9
650u      240u     1.70    55.3    -27.2
650u      260u     1.68    55.3    -22.0
650u      280u     1.68    55.3    -19.2
========= ======== ======= ======= =======

W 600u with d 260u was chosen. Wider devices and larger inductors gain a few
hundredths of a dB and give up S11 margin. The shunt width has almost no
cost in loss at 100u and still leaves isolation near 56 dB.

Antenna inductor model
----------------------

``models/inductor.spice`` holds the lumped model of the kit's inductor2
PCell (octagon on TopMetal2). It is the pi model of Yue and Wong, "Physical
modeling of spiral inductors on silicon" (IEEE Trans. Electron Devices,
2000). The inductance is the modified Wheeler expression for an octagon from
Mohan et al., "Simple accurate expressions for planar spiral inductances"
(IEEE JSSC, 1999). The series resistance uses the TopMetal2 sheet resistance
and thickness of the kit's typical interconnect data, with the skin depth at
2.44 GHz and a temperature coefficient of aluminium. The oxide capacitance
uses the 11.23 um stack below TopMetal2, and the substrate branch uses the
substrate of the kit's openEMS inductor example (2 S/m, relative
permittivity 11.9, 280 um). The PCell's feed lines of about 31 um on each
side are counted in the length.

For the PCell's default geometry (w 2u, s 2.1u, d 15.48u, one turn) the
PCell states 33.3 pH and 0.578 ohm. The model gives 35.1 pH (5% high) and
0.66 ohm at DC (14% high, the feed lines being the uncertain part).

For the chosen geometry the model gives 5.15 nH and 5.85 ohm at 2.44 GHz
(Q 13.5). With the 10 pF cold-end capacitor in series the inductor looks
like 4.72 nH with Q 12.5 from the antenna node, which resonates about
0.9 pF. The plan asked for about 6.5 nH with Q near 10 to resonate 0.65 pF.
The wider devices carry more capacitance, and a Q of 10 costs about
0.08 dB more loss than the chosen one, so the sweep settled on the values
above.

Sensitivity of ant_l
--------------------

The inductance was scaled by 0.9 and 1.1, and the series resistance doubled
(Q about halved), through the ``lscale`` and ``rscale`` parameters of the
model, on the sp_tx and sp_rx decks at ss_hot. Commands::

   signoff sim signoff/wanswitch.toml sp_tx --corner ss_hot
   .venv/bin/python -m wanswitch.sensitivity tx ss_hot
   signoff sim signoff/wanswitch.toml sp_rx --corner ss_hot
   .venv/bin/python -m wanswitch.sensitivity rx ss_hot

Both modes give the same figures:

=========== ======= ======= =======
case        IL dB   iso dB  S11 dB
=========== ======= ======= =======
nominal     1.69    55.9    -25.6
L -10%      1.74    56.0    -35.2
L +10%      1.66    55.9    -21.3
Q halved    1.92    56.2    -24.9
=========== ======= ======= =======

S11 holds at every case. With Q halved the loss exceeds the specification's
limit of 1.8 dB, so the inductor's Q must be confirmed once it is drawn and
simulated electromagnetically.

Results
-------

sp_tx and sp_rx at every corner, schematic view, worst value in band::

   signoff sim -j 1 signoff/wanswitch.toml sp_tx --corner tt,ss_hot,ss_cold,ff_hot
   signoff sim -j 1 signoff/wanswitch.toml sp_rx --corner tt,ss_hot,ss_cold,ff_hot

======== ======= ======= =======
corner   IL dB   iso dB  S11 dB
======== ======= ======= =======
tt       1.25    56.4    -26.5
ss_hot   1.69    55.9    -25.6
ss_cold  1.26    56.2    -24.9
ff_hot   1.31    56.7    -28.5
======== ======= ======= =======

TX and RX modes give the same figures to the printed digits. The design
target of 1.5 dB at ss_hot is not met. The specification's limit of 1.8 dB
is met on the schematic with 0.11 dB to spare, which the extracted core has
yet to confirm.

p1db at tt and ss_hot::

   signoff sim -j 1 signoff/wanswitch.toml p1db --corner tt,ss_hot

Neither corner reaches 1 dB of compression by +16 dBm of available power,
so both print the ceiling of 16 dBm. At ss_hot the loss rises from 1.69 dB
at 0 dBm to 1.98 dB at +16 dBm.

ripple at tt and ss_hot::

   signoff sim -j 1 --out build/signoff/ripple_tt signoff/wanswitch.toml ripple --corner tt
   signoff sim -j 1 signoff/wanswitch.toml ripple --corner ss_hot

======== =============== =============== ===============
corner   floor (dBc)     VDD33 (dBc)     VDD12 (dBc)
======== =============== =============== ===============
tt       -145.1          -81.5           -145.1
ss_hot   -138.2          -75.9           -139.6
======== =============== =============== ===============

VDD33 reaches the switch through the gate drivers and the gate resistors,
and its sideband meets the design target of -70 dBc. VDD12 feeds only the
input inverters of the level shifters, and its sideband stays at the floor
of the run.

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
p1db      one transient of 137.5 ns with a 5 ps step limit. The 2.441 GHz
          source behind 50 ohm steps from 0 to +16 dBm available power in
          17 steps of 8 ns. The fundamental at ANT is fitted by least
          squares over the whole cycles of each step after 8 skipped cycles.
          The input P1dB is interpolated between steps.
ripple    three transients of 500 ns with a 10 ps step limit (no ripple,
          20 mV at 10 MHz on VDD33, then on VDD12) under a 0 dBm carrier.
          DC, the carrier, its second and third harmonics, both sidebands
          and the 10 MHz term are fitted at ANT over 300 to 500 ns. The
          run without ripple must read below -80 dBc or the post fails.
========= ==================================================================

``make sp CORNER=ss_hot MODE=tx VIEW=sch`` runs sp_tx through signoff and
prints insertion loss, isolation and S11 at 2.402, 2.441 and 2.480 GHz,
tagged with the view that was simulated. ``VIEW=ext`` fails until the core
has an extracted view, and ``VIEW=model`` fails until the behavioural model
has an sp view.
