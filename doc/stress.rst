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

===================== ================================================================
figure                value
===================== ================================================================
vg_max_v              worst gate-drain or gate-source magnitude over every device,
                      50 ohm case
vds_max_v             worst drain-source magnitude, 50 ohm case
mismatch_vg_max_v     worst gate-drain or gate-source magnitude over the four phases
mismatch_vds_max_v    worst drain-source magnitude over the four phases
mismatch_survive_dbm  highest level at the worst phase whose worst gate voltage stays
                      within 3.3 V
===================== ================================================================

The row ``stress_gate`` of signoff/wanswitch.toml holds ``vg_max_v`` to
3.3 V at every corner. The survival level is searched from +16 dBm
downwards in 1 dB steps at the phase with the largest gate voltage, each
level a run of its own, for at most six steps (down to +10 dBm). Where no
level stays within 3.3 V the figure prints ``failed`` and the bench exits
non-zero.

States
------

Every case starts from the operating point of the bias without the tone,
and the 50 ohm case is then run a second time from a lifted state. The
operating point of the first ngspice run also gives a ``.nodeset`` of
every node for the later runs, which brings their operating points down
from hundreds of Newton iterations to tens.

At the negative peaks of +16 dBm the drain and source junctions of the
antenna cluster conduct, and the rectified current lifts the slow nodes
over microseconds (see doc/p1db.rst). The 50 ohm case takes this into
account by one step of the p1db bench's iteration:

1. The first run starts from the operating point. Its mean substrate
   current over the window (``i(vbody)``, as the p1db bench reads it) and
   the rise of each slow node's mean over its starting value are kept. An
   operating point with 1 uA injected at ``ant_n`` through the deck's
   ``iinj`` gives the antenna cluster's lift per ampere.
2. So soon after the ramp, most of the substrate current charges the DC
   blocks through the clamping junctions (301 uA at ss_hot), far above the
   current at which the slow nodes settle. Injecting it would put
   ``ant_n`` at about 13 V. The injection is therefore the p1db bench's
   first guess from it (``wanswitch.p1db.next_injection``, one e-fold of
   junction current per 35 mV of lift) against the antenna cluster's own
   lift per ampere, and never negative.
3. An operating point with that current injected at ``ant_n`` gives the
   lifted state of the slow nodes.
4. The second run starts with the slow nodes set by ``.ic`` to the lifted
   state less the rise that the tone brought in the first run, as the p1db
   bench sets them, so that their means over the window land on the lifted
   state. Its table gives ``vg_max_v`` and ``vds_max_v``.

The mismatch cases and the survival search run from the operating point
without the tone alone. Their figures leave out the lift, which the 50 ohm
case shows to be worth about 0.3 V of gate voltage at ss_hot with the
present bias network.

The lifted state is one step of an iteration and not a settled state.
With the present bias network the p1db bench finds no settled state at
+16 dBm at ss_hot, and this step does not reach the -3.11 V that the
design review (N4) gives for the settled state. Once a sinking path holds
``vb``, the antenna cluster's lift per ampere falls, and with it the lift
that this step applies. The run from the operating point is not quite
steady either. Stretched to 8 ns at ss_hot, the first run of the 50 ohm
case lets its worst gate voltage grow by about 25 mV between 2.5 and 8 ns
as the DC blocks keep charging.

Results
-------

From ``make stress CORNER=...`` at commit ac69f88, one corner at a time,
extracted core and drawn coil (build/runs/stress_CORNER), in volts and dBm:

======= ======== ========= ================== =================== ====================
corner  vg_max_v vds_max_v mismatch_vg_max_v  mismatch_vds_max_v  mismatch_survive_dbm
======= ======== ========= ================== =================== ====================
tt      2.689    1.734     3.185              2.448               +16
ss_hot  2.854    1.912     3.111              2.457               +16
ss_cold 2.642    1.795     3.091              2.490               +16
ff_hot  2.777    1.706     3.285              2.403               +16
======= ======== ========= ================== =================== ====================

At every corner the worst gate voltage is the gate-drain voltage of
tx_sh1, and the worst phase is 0 degrees (150 ohm), where the antenna node
swings highest. The worst drain-source voltage is also that of tx_sh1,
under half of the 5.3 V breakdown. ff_hot comes within
15 mV of 3.3 V at the 150 ohm load, without the lift.

The run at ss_hot, 50 ohm, lifted by 0.676 uA at ``ant_n`` (316 kohm
there, antenna cluster at 1.192 V, loss 1.920 dB), and 3:1 at 0 degrees
from the operating point:

======== ========== =========== ============ ========== =========== ============
device   50 ohm     50 ohm      50 ohm       150 ohm    150 ohm     150 ohm
         gate-drain gate-source drain-source gate-drain gate-source drain-source
======== ========== =========== ============ ========== =========== ============
tx_se1   1.916      1.945       -0.331       2.062      2.107       -0.195
tx_se2   1.888      1.922       -0.402       2.045      2.113       -0.177
tx_sh1   -2.854     -1.385      1.912        -3.111     -1.319      2.457
tx_sh2   -1.424     -1.237      0.300        -1.292     -1.040      0.396
rx_se1   -2.308     -1.327      -1.324       -2.829     -1.225      2.135
rx_se2   -1.369     -1.234      0.230        -1.278     -1.040      0.378
rx_sh1   1.817      1.817       0.006        2.026      2.025       0.008
rx_sh2   1.817      1.817       0.006        2.025      2.025       0.008
======== ========== =========== ============ ========== =========== ============

The off TX shunt stack splits its drain-source swing about 86 to 14
between tx_sh1 and tx_sh2, and the off RX series stack likewise, as the
midpoint capacitance predicts. The on devices see their gate drive, about
2 V, with little swing.

The bench ran eight ngspice runs a corner, 15.8 ns of transient in all,
and took 1.09 core-minutes at ss_hot (user and system time of
``make stress CORNER=ss_hot`` under /usr/bin/time, on a shared AMD EPYC
host at 2.0 GHz). The same command took 0.94 to 1.04 core-minutes at the
other corners. Each step of the survival search adds about 0.12
core-minutes.
