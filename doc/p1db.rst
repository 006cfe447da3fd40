Settled P1dB
============

The TX input compression of wanswitch comes from the drain and source
junctions of the TX arm. The RF nodes sit near VDD33/3, and at the negative
peaks of a large tone the junctions to the grounded substrate conduct. The
rectified current charges the inner plates of the DC blocks, the shunt
returns and ``vb``, all of which hang on ``vb``
through the 20 kohm feeds. ``vb`` reaches the tap of the bias string through
about 208 kohm of rppd, so the time constant of these slow nodes is about
30 us. As they rise, the swing lifts off the junctions and the on devices
lose gate drive, and the loss at a level depends on how long the level has
been applied. The specification's P1dB is the one in the settled state,
which a direct transient of five time constants would take over 1,000
core-minutes to reach. A sinking path in the bias block (see "Holding the
antenna cluster") holds ``vb`` once it rises about 0.1 V above its settled
value, so the settled state stays within a few tenths of a volt of the
unloaded one.

The p1db bench is a command bench (``python -m wanswitch.settled``) that
finds the settled state of the slow nodes by iteration from short runs and
fits the fundamental at ANT in that state. It simulates
``wanswitch_analog`` with the cells that signoff supplies (the extracted
``sw_core`` once its layout is listed), with the mode set through
sg13g2_buf_1 cells, a 50 ohm source at TX and 50 ohm loads at ANT and RX.
The core's substrate pin reaches VSS through its own 0 V source, whose mean
current over whole RF cycles is the rectified current.

Slow nodes
----------

Each run starts from a state of the slow nodes set by ``.ic``. Nodes tied
by on devices form one cluster, which is set at one node. The antenna
cluster holds ``ant_n``, the TX inner plate ``tx_n`` and the TX series
midpoint, and its mean is (``tx_n`` + ``ant_n``) / 2. ant_l sits on the
pin side of the ANT block with its cold end at VSS, so it holds ANT at
0 V and takes no part in the slow nodes. The RX
cluster holds ``rx_n``, the RX shunt midpoint and the RX shunt return.

=================== ============================ ======================================================
slow node           set and probed at            settled mean
=================== ============================ ======================================================
vb                  ``vb``                       bias network
antenna cluster     ``ant_n`` (probed also at    bias network
                    ``tx_n``)
TX shunt return     ``tx_ret``                   ``vb`` plus 1/6 of the rise of ``tx_n`` over ``vb``
RX cluster          ``rx_n``                     ``vb`` plus 1/11 of the rise of ``ant_n`` over ``vb``
off-stack midpoints ``tx_sh_mid``, ``rx_se_mid`` halfway between the two nodes around them
gates               ``tx_gse1`` to ``rx_gsh2``   the driver's level
=================== ============================ ======================================================

The shares of the two returns are those of the bias network (its response
to current injected at the antenna node), because each return is fed from
one node of the antenna cluster through the drain-source resistors of an
off stack and from ``vb`` through its feeds. They matter because the tone
spreads the means inside the antenna cluster: at +16 dBm, ss_hot, ``tx_n``
sits about 155 mV above ``ant_n``.

The inner nets of ``sw_core`` in this table must stay labelled in the
layout, so that the extraction keeps their names. The bench checks the
netlist that signoff supplies and fails when one of them is missing. ant_l
and the bias stay schematic, and the bench reads no net inside them.

Method
------

1. An operating point without the tone gives the state of the slow nodes
   with no rectified current. The network is not linear, because the
   sinking path on ``vb`` conducts only above its settled value, so every
   state that an injection stands for comes from an operating point with
   that current injected at the antenna node. A second operating point
   0.1 uA (or 5%) above it gives the network's local response, which the
   iteration uses. Unloaded, at ss_hot, that is 254 kohm at ``vb``; with
   2.3 uA in place it is about 40 kohm.
2. One staircase run steps the tone from the operating point: 0 dBm for
   6 ns (ramped over 1 ns), then +4, +8 and +10 dBm and each further dB to
   +16 dBm for 3.5 ns each. Each level gives its stepped loss
   and its rectified current over the last four cycles of its step. The
   clamping onset is the first level from +11 dBm whose rectified current
   exceeds 1 uA. A step of 2 dB or more reads the substrate current high
   (a run with 2 dB steps up to +12 dBm put the onset at +10 dBm at
   ss_hot), so the levels where the onset can lie follow 1 dB steps. The
   onset was +15 dBm or above at every corner in the runs here, so the levels that are
   settled (from three below it) all have a step of their own.
3. Levels are settled 2 dB apart, down from +16 dBm to three below the onset
   (to +14 dBm where no level clamps). Each is run alone for 6 ns, the tone
   ramped over 1 ns. An injection I stands for the settled rectified
   current: the operating point with I in place gives the clusters' settled
   means, the gates settle at the driver's level and the midpoints halfway
   between their neighbours. Each node is preset to its settled mean less
   the rise of its mean that the tone brought in the previous run, so that
   its mean over the tone lands on the settled value. The run gives the
   rectified current, the loss and every node's mean over its last four
   cycles.
4. The level is settled where the rectified current equals I. The next I
   solves a curve through the last run on which the rectified current falls
   e-fold for each 35 mV that the injection lifts ``vb``, and the last two runs
   set its slope, kept between flat and twice that. Once the runs bracket
   the answer, the secant between the bracketing runs serves where the
   curve's guess falls outside. A rectified current of zero or less (no
   junction conducts, and the substrate current of the devices pulls the
   nodes down) is taken as it is. The first I of a level carries on the
   growth per dB of the last two settled levels, at most 2.8 per dB. Above
   +16 dBm no guess goes below the current that the level below settled
   at: at the same bias a stronger tone rectifies more, so a run that reads
   less started too high, and the next starts from that floor.
5. The iteration stops when the remaining error of ``vb`` moves the loss
   by under 0.02 dB (0.04 dB above +16 dBm, where the levels only place the
   1 dB point), on the loss slope of the last two runs (2 dB/V after the
   first), kept between 4 and 15 mV, and every preset node lands within 1.5
   times that error (6 to 12 mV, 20 to 25 mV above +16 dBm, where the
   gates of the on devices move by tens of mV under the tone) of its
   settled mean. The remaining error
   of ``vb`` is the distance between the operating points of this run's
   injection and the next one. A level up to +16 dBm that needs more than
   eight runs fails the bench, unless its bias runs away (step 6). Above
   +16 dBm a level also gets eight runs, and one that does not settle in
   them ends the sweep (step 8).
6. A level runs away when every one of its runs rectifies more than its
   injection and the loss rises with the injection until it is 1 dB above
   that of 0 dBm. The lifted bias takes gate drive from the on devices, the
   loss and the swing on the inner nodes grow, and the junctions rectify
   still more, so the settled state lies beyond the last run and
   compresses by more than 1 dB.
7. Above +16 dBm the sweep goes on 1 dB at a time, up to +20 dBm at most,
   and stops at the first level that compresses by 1 dB or more once
   settled, or runs away. Where that happens 2 dB above the last settled
   level (at +16 dBm or below), the level between them is settled too.
8. The input P1dB is interpolated linearly between the two settled levels
   around the point where the loss is 1 dB above that of 0 dBm, and printed
   to 0.25 dB below it. Where a level ran away first, the 1 dB point lies
   between the last settled level and that level, and the bench prints the
   last settled level as its lower end. Where a level above +16 dBm does not
   settle in its eight runs, the last settled level compresses by less than
   1 dB and is printed as a lower bound. Where no level reaches 1 dB up to
   +20 dBm, the bench prints that ceiling. The bench says which case it
   printed.
9. For each of +12, +14 and +16 dBm the bench prints the burst-start droop
   (``droop_12_db`` and so on): the settled loss less the stepped loss of the
   staircase, which is the loss at the start of a burst. A level below the
   first settled one keeps its stepped loss, so its droop is 0.
10. From the last run of +16 dBm the bench prints the worst gate and
    drain-source voltages of every core device (``vg_max_v``,
    ``vds_max_v``, see doc/stress.rst).

Levels more than three below the onset keep their stepped loss. Iterated
at ss_hot, those levels settled within 0.002 dB of it (see the
validation below, which was run on the passive bias network).

Every run uses a 5 ps step limit and one ngspice thread. The mean of the
substrate current, a few uA against some 30 mA of displacement current,
needs that step: at +16 dBm it agreed within 3% with a 2.5 ps run, while a
10 ps run read it 30% low. It also needs the 6 ns run. From the same preset
state at +16 dBm, ss_hot (the fourth +16 dBm run of attempt 1 in
"Holding the antenna cluster"), runs of 4, 4.5 and 6 ns gave the same loss within
0.003 dB but read 11.0, 7.5 and 2.4 uA of rectified current, because the
nodes still settling after the ramp carry displacement current into the
mean.

Holding the antenna cluster
---------------------------

With ant_l on the pin side and a passive ``vb``, the settled state at ss_hot
ran away at +16 dBm (doc/failures/p1db_runaway_ss_hot.rst). The loop closes
through the bias network: a lift of the antenna cluster takes the same
voltage from the on devices' gate drive, their rising resistance raises the
swing at ``tx_n``, which rectifies more, and the passive network turns each
uA into about 0.3 V. The fold is moved by a sinking path on ``vb`` that
conducts only above its settled value (doc/blocks.rst), which holds the
cluster with about 40 kohm once it conducts. The RF nodes stay at VDD33/3
and the series string keeps its 20 units, because a higher bias point costs
the loss row and a shorter string drops the detector threshold; neither was
simulated.

Each lever was tried at ss_hot on the p1db bench on the extracted core
(``signoff sim signoff/wanswitch.toml p1db --corner ss_hot``), one bench at
one corner. The loss is that of 0 dBm at 2.441 GHz from the same run. The
detector threshold is one run of the detector bench at ss_hot without
mismatch (``--samples 0``), and the current is the bias block's own VDD33
current at ss_hot from an operating point of the block alone; the whole
circuit's active current at tt is in the Results below.

.. list-table:: levers at ss_hot
   :header-rows: 1

   * - Attempt
     - What changed
     - Settled P1dB
     - Loss at 0 dBm
     - Settled loss at +16 dBm
     - Detector threshold
     - Bias block current
   * - 0
     - none (commit 6c28984, passive ``vb``, its fresh-clone CI run)
     - between +15 and +16 dBm (runs away at +16)
     - 1.489 dB
     - runs away
     - 87.59%
     - 8.56 uA
   * - 1
     - sinking path, replica resistor drawn as one 0.5/2400 um rhigh, every
       level from +12 dBm settled (working tree of commit 89e0971 with the
       bias netlist edited)
     - +16.73 dBm
     - 1.480 dB
     - 1.993 dB, 2.38 uA rectified
     - 87.75%
     - 8.60 uA
   * - 2
     - attempt 1 and a third 20 kohm rhigh feed from ``vb`` to ``ant_n``,
       6.7 kohm to the antenna cluster in all
     - +16.77 dBm
     - 1.488 dB
     - 1.992 dB, 2.45 uA
     - not run (the bias block is that of attempt 1)
     - 8.60 uA
   * - 3
     - attempt 1 with the replica resistor as twelve 0.5/200 um units, the
       off shunt stacks balanced (doc/rf_design.rst), and the bench as
       described above (fresh-clone CI run of commit 0267b30)
     - +16.72 dBm, printed +16.5
     - 1.503 dB
     - 1.996 dB, 2.68 uA
     - 87.75% (the bias block of attempt 1)
     - 8.60 uA

Attempt 1 met the +16 dBm target at ss_hot with no runaway: +16 dBm settles
0.51 dB above the loss at 0 dBm and +17 dBm 1.18 dB above it. The third
feed of attempt 2 moved the 1 dB point by 0.04 dB and cost 0.008 dB of loss,
so it was left out, because ``vb`` itself, not the feeds, carries most of
the lift (0.24 V of it at +16 dBm against about 25 mV across the feeds).
Attempt 3 is the circuit as built; its balancing capacitors add 0.023 dB of
loss at 0 dBm.

Results
-------

Settled loss and P1dB on the extracted core and the drawn coil, with the
sinking path and the balanced shunt stacks, from the fresh-clone
``.ci/run`` of commit 8c72004 (``signoff run signoff/wanswitch.toml``, one
run per corner)::

   signoff sim signoff/wanswitch.toml p1db --corner CORNER

======== ======= ======= ======= ======= ======= ======= ======= ========= ======== =====
corner   loss    loss    loss    loss    loss    loss    loss    printed   droop    runs
         0 dBm   +14     +16     +17     +18     +19     +20     P1dB      +16 dBm
======== ======= ======= ======= ======= ======= ======= ======= ========= ======== =====
tt       1.134   1.197   1.241   1.338   1.654   2.456           +18.5     0.014    16
ss_hot   1.503   1.643   1.996   2.696                           +16.5     0.269    10
ss_cold  1.142   1.246   1.349   1.551   2.210                   +17.75    0.067    12
ff_hot   1.190   1.234   1.277   1.339   1.483   1.928   2.966   +19.25    0.012    19
======== ======= ======= ======= ======= ======= ======= ======= ========= ======== =====

Losses are in dB at the settled state of each level, the droop is the
settled loss less the stepped one at +16 dBm, and runs are the single-level
runs after the staircase. The interpolated 1 dB points are +18.60 dBm (tt),
+16.72 dBm (ss_hot), +17.90 dBm (ss_cold) and +19.25 dBm (ff_hot), printed
to the quarter dB below. At ff_hot +20 dBm settles in its eighth run, 1.78 dB
above the loss at 0 dBm. The goal of +16 dBm holds at every corner, and no
level at or below the printed figure runs away. At +16 dBm the sinking
path holds ``vb`` at 1.133 V (tt), 1.198 V (ss_hot), 1.081 V (ss_cold) and
1.241 V (ff_hot), with 0.29, 2.68, 0.38 and 0.49 uA rectified. Every figure
of tt, ss_hot and ss_cold equals that of the run of 0267b30. The
validation below at ss_hot puts the bench's 1 dB point there within about
0.1 dB of the one found with every level iterated.

Burst start
-----------

The droop is the settled loss less the loss at the start of a burst (the
staircase's), in dB, from the same run:

======== ======== ======== ========
corner   +12 dBm  +14 dBm  +16 dBm
======== ======== ======== ========
tt       0.004    0.013    0.014
ss_hot   0.029    0.048    0.269
ss_cold  0.010    0.031    0.067
ff_hot   0        0.003    0.012
======== ======== ======== ========

At ff_hot +12 dBm lies more than three levels below the clamping onset, so
it keeps its stepped loss. The bias settles over tens of microseconds, so a
burst at +16 dBm at ss_hot starts about 0.27 dB below its settled loss.

Validation
----------

``make p1db-validate`` runs the bench at ss_hot, runs it again with every
level from 0 to +20 dBm iterated (``--every-level``), and then runs 1000 ns
direct transients from the bench's settled state at +16 dBm and at its
highest settled level (``python -m wanswitch.drift``, two runs at a time).
For each long run it reports the loss over the last four cycles before 20
instants, the change by the end, and the change still to come. The largest
change must stay within 0.05 dB.

The run recorded here has the sinking path on ``vb`` and ant_l at the pin.
The bench and the sweep with every level iterated come from ``make
p1db-validate`` on commit f0e87bf and took 20 minutes on one core; its
drift step then stopped on its earlier default levels, which asked for a
level that the bench had not iterated. The long runs come from ``python -m
wanswitch.drift build/p1db_validate/spec/p1db/ss_hot 1000`` on the code of
commit d6b3280 and took 48 minutes and 94 core-minutes. So it stays
outside CI::

   make p1db-validate

.. figure:: p1db_ss_hot.png

   Loss against available input power at ss_hot on the extracted core and
   the drawn coil: stepped, settled by the p1db bench and settled with
   every level iterated. Generated by ``python -m wanswitch.p1db_plot``,
   which ``make p1db-validate`` runs.

The same run in numbers (loss in dB; ``vb`` in V as settled; the bench
takes the levels more than three below the onset from the staircase):

====== ======== ======== ============== ======== ==============
level  stepped  bench    every level    ``vb``   ``vb``, every
dBm             settled  iterated       bench    level
====== ======== ======== ============== ======== ==============
0      1.503    1.503    1.503          0.9630   0.9630
4      1.507    1.507    1.507          0.9630   0.9630
8      1.520    1.520    1.529          0.9630   0.9788
10     1.532    1.532    1.548          0.9630   0.9877
12     1.554    1.583    1.579          1.0073   1.0013
14     1.594    1.643    1.635          1.0301   1.0216
15     1.630             1.716                   1.0698
16     1.727    1.996    2.004          1.1983   1.2017
17     1.912    2.696    2.615          1.3272   1.3213
====== ======== ======== ============== ======== ==============

With every level iterated, ``vb`` already rises by 13 to 31 mV from +7 to
+11 dBm, and the loss there settles 0.008 to 0.019 dB above the stepped
loss that the bench keeps below +12 dBm. From +12 to +16 dBm the two agree
within 0.008 dB. At +17 dBm they differ by 0.081 dB: both meet the
tolerances of step 5, and near the fold those tolerances leave the loss
less well placed. The bench's 1 dB point is +16.724 dBm (printed +16.5);
with every level iterated it is +16.817 dBm (printed +16.75).

The long runs from the bench's settled state:

=========== ============ ============= ============ ============ ====================
level       loss at the  loss after    ``vb`` at    ``vb`` after change once settled
            start (dB)   1000 ns (dB)  the start    1000 ns      from the start (dB)
=========== ============ ============= ============ ============ ====================
+16 dBm     1.9957       1.9875        1.1983 V     1.1964 V     -0.011
+17 dBm     2.6957       2.6655        1.3272 V     1.3204 V     -0.033
=========== ============ ============= ============ ============ ====================

The loss falls over both runs, so the bench's settled loss is the higher
one and its P1dB the lower. The drift decays within the run: at +17 dBm
its rate falls from -0.024 to -0.010 dB/us between the third and the last
quarter, a time constant of 0.3 us (0.8 us at +16 dBm), and what is still
to come is that last rate times the time constant. The first reading of
the run took the time constant of the slow capacitance against the bias
network's slope at zero injection (8.4 us at +17 dBm), which printed
-0.161 dB once settled and failed the check; with the sinking path
conducting, the network is far stiffer than that slope, and the drift's
own decay shows it. The long runs were then read again from their raw
files (``python -m wanswitch.drift ... --read`` on commit a8f5295),
which printed -0.011 and -0.033 dB, within the 0.05 dB allowed. The
rectified current at +17 dBm ended at 7.52 uA against 7.58 uA at the start.

An earlier validation on the passive bias network, before ant_l moved to
the pin, found the long runs within 0.005 dB of the bench's settled state.
