Device stress at +16 dBm
========================

Each arm of ``sw_core`` is a series stack and a shunt stack of two
sg13_hv_nmos devices on the grounded substrate. In TX mode the TX series
and RX shunt stacks are on, with their gates at VDD33 behind their
resistors, and the TX shunt and RX series stacks are off, with their gates
at 0 V. An off stack holds the whole swing of the RF node that it faces,
but it does not share it evenly. Each midpoint carries the junction
capacitance of both devices to the body against a much smaller off
drain-source capacitance, so the midpoint follows the low end and the
upper device (the one at the RF node) takes most of the swing. The largest
gate voltage in the core is therefore the gate-drain voltage of the upper
device of the off TX shunt stack, whose gate sits near 0 V while ``tx_n``
swings around VDD33/3.

The limits are those of the SG13G2 Process Specification (Rev. 1.2,
section 2.4, HV-NMOS): a maximum gate voltage of 3.3 V and a drain-source
breakdown of at least 5.3 V. The specification states the gate voltage at
27 C for gate lengths of 0.6 um and more. The core's devices are 0.45 um
long and the corners reach 85 C, so the 3.3 V figure is applied as the
rating although its stated conditions do not cover them.

Bench
-----

The stress bench is a command bench (``python -m wanswitch.stress``) that
runs ``wanswitch_analog`` with the cells that signoff supplies, the core
extracted from its layout, through the deck of the p1db bench
(``benches/p1db.sp``). The mode is TX with the bias on, and a 2.441 GHz
tone from a 50 ohm source makes +16 dBm available at TX. RX is loaded by
50 ohm. The load at ANT differs from case to case.

================= =========================== =====================================
case              load at ANT                 reflection
================= =========================== =====================================
50 ohm            50 ohm                      0
3:1, 0 degrees    150 ohm                     0.5 at 0 degrees
3:1, 90 degrees   30 ohm in series with       0.5 at 90 degrees
                  2.608 nH (30+j40 ohm)
3:1, 180 degrees  16.7 ohm                    0.5 at 180 degrees
3:1, 270 degrees  30 ohm in series with       0.5 at 270 degrees
                  1.630 pF (30-j40 ohm)
================= =========================== =====================================

Each run ramps the tone over 1 ns and then holds it for four cycles at a
5 ps step. The first cycle after the ramp is left out, because the means
of the RF nodes jump there as the DC blocks start to charge through the
clamping junctions. Over the last three cycles the bench takes the sample
of largest magnitude of each device's gate-drain, gate-source and
drain-source voltage, with its sign, and prints one table a case.

======== ============== =========== ==============
device   drain          gate        source
======== ============== =========== ==============
tx_se1   ``ant_n``      ``tx_gse1`` ``tx_se_mid``
tx_se2   ``tx_se_mid``  ``tx_gse2`` ``tx_n``
tx_sh1   ``tx_n``       ``tx_gsh1`` ``tx_sh_mid``
tx_sh2   ``tx_sh_mid``  ``tx_gsh2`` ``tx_ret``
rx_se1   ``ant_n``      ``rx_gse1`` ``rx_se_mid``
rx_se2   ``rx_se_mid``  ``rx_gse2`` ``rx_n``
rx_sh1   ``rx_n``       ``rx_gsh1`` ``rx_sh_mid``
rx_sh2   ``rx_sh_mid``  ``rx_gsh2`` ``rx_ret``
======== ============== =========== ==============

Drain is the side that the schematic draws at the RF node. The devices are
symmetric, so a negative gate-drain voltage means that the drain is above
the gate. Every net of this table must keep its label in the layout. The
bench fails when the netlist that signoff supplies lacks one of them, or
when no device of ``sw_core`` joins a gate to its drain or source as the
table says. In the extraction of the layout at commit ac69f88 every net
keeps its name.

Figures
-------

The settled 50 ohm case is the p1db bench's own. Its iteration settles
+16 dBm into 50 ohm (see doc/p1db.rst), and it takes the same table from
the last run of that level, so that the row judges the state in which the
rectified current has lifted the slow nodes. The stress bench adds the
start of a burst into 50 ohm and the four mismatch cases.

===================== ======== ==========================================================
figure                bench    value
===================== ======== ==========================================================
vg_max_v              p1db     worst gate-drain or gate-source magnitude over every
                               device, 50 ohm, settled
vds_max_v             p1db     worst drain-source magnitude, 50 ohm, settled
burst_vg_max_v        stress   worst gate-drain or gate-source magnitude, 50 ohm, from the
                               operating point without the tone
burst_vds_max_v       stress   worst drain-source magnitude, 50 ohm, from the same state
mismatch_vg_max_v     stress   worst gate-drain or gate-source magnitude over the four
                               phases
mismatch_vds_max_v    stress   worst drain-source magnitude over the four phases
mismatch_survive_dbm  stress   highest level at the worst phase whose worst gate voltage
                               stays within 3.3 V
===================== ======== ==========================================================

The row ``stress_gate`` of signoff/wanswitch.toml holds ``p1db.vg_max_v``
to 3.3 V at every corner. Where +16 dBm does not settle, the p1db bench
prints ``failed`` for both of its figures and the row fails. The survival
level is searched from +16 dBm downwards in 1 dB steps at the phase with
the largest gate voltage, each level a run of its own, for at most six
steps (down to +10 dBm). Where no level stays within 3.3 V the figure
prints ``failed`` and the bench exits non-zero.

States
------

Every case of the stress bench starts from the operating point of the bias
without the tone. The operating point of its first ngspice run also gives
a ``.nodeset`` of every node for the later runs, which brings their
operating points down from hundreds of Newton iterations to tens. The p1db
bench uses the same ``.nodeset`` for its operating points.

At the negative peaks of +16 dBm the drain and source junctions of the
antenna cluster conduct, and the rectified current lifts the slow nodes
over microseconds until the sinking path on ``vb`` holds them. The burst
and mismatch cases leave this lift out. At ss_hot it is worth about 0.4 V
of gate voltage on tx_sh1 into 50 ohm (2.314 V at the start of a burst
against 2.723 V settled, runs below), so the mismatch figures and the
survival level describe the start of a burst and read low for a long
burst at a 3:1 mismatch.

Results
-------

At ss_hot on the extracted core and the drawn coil, with the sinking path
and the balanced shunt stacks (``signoff sim signoff/wanswitch.toml p1db
--corner ss_hot`` and ``... stress --corner ss_hot`` on the working tree of
commit 7d004c7), in volts and dBm:

============================ =======
figure                       ss_hot
============================ =======
vg_max_v (settled)           2.723
vds_max_v (settled)          1.287
burst_vg_max_v               2.314
burst_vds_max_v              1.368
mismatch_vg_max_v            2.808
mismatch_vds_max_v           2.130
mismatch_survive_dbm         +16
============================ =======

The settled table at ss_hot, 50 ohm, +16 dBm (substrate current 2.68 uA,
antenna cluster at 1.219 V, ``vb`` at 1.198 V):

======== ========== =========== ============
device   gate-drain gate-source drain-source
======== ========== =========== ============
tx_se1   1.910      1.938       -0.335
tx_se2   1.868      1.894       -0.443
tx_sh1   -2.723     -1.645      1.078
tx_sh2   -2.129     -1.411      1.154
rx_se1   -2.306     -1.317      -1.287
rx_se2   -1.360     -1.241      -0.231
rx_sh1   1.808      1.808       0.006
rx_sh2   1.808      1.808       0.006
======== ========== =========== ============

With the balancing capacitor the off TX shunt stack splits its
drain-source swing about evenly (1.08 and 1.15 V), against 86 to 14 before
it (doc/rf_design.rst). The worst gate voltage is still the gate-drain
voltage of tx_sh1, because the off gate sits at 0 V behind its resistor
and follows only part of its channel's swing while ``tx_n`` rises to about
2.9 V. The off RX series stack is not balanced. Its upper device rx_se1
takes most of the stack's swing and reaches -2.31 V gate to drain, within
the rating, so it needs no capacitor (which would cost about 10 dB of
isolation). The figures at every corner are those of the sign-off run in
the README.

Before the sinking path and the balancing capacitors, at commit ac69f88,
the same bench gave 2.854 V at ss_hot (one step of the p1db iteration from
a lifted state) and 3.111 V at 3:1, and 3.285 V at 3:1 at ff_hot.

The stress bench ran six ngspice runs at ss_hot and took 0.80
core-minutes (user time under /usr/bin/time, shared AMD EPYC host at
2.0 GHz). Each step of the survival search adds about 0.12 core-minutes.
