Behavioural model
=================

The behavioural model describes the switch as a lumped network of its
stacks, the shunt admittance of every RF node, the DC blocks, ant_l and the
three 50 ohm ports. Its parameters come from block runs of the extracted
core at each corner, and its insertion loss at 2.441 GHz is compared with a
transistor sp run of the whole circuit at the same corner. The same bench
fits the third-order coefficient a3/a1 from a stepped tone below the
clamping onset and gives the two-tone IIP3. The model is
``wanswitch/model.py``, the bench ``python -m wanswitch.modelbench``
(bench ``model`` in signoff/wanswitch.toml).

Network
-------

Each arm is two series devices (``ant_n`` to ``se_mid`` to ``x_n``) and two
shunt devices (``x_n`` to ``sh_mid`` to ``x_ret``), where x is tx or rx.
Twelve nodes carry the network: the ports ``ant``, ``tx`` and ``rx``,
``ant_n``, and the four inner nodes of each arm. The elements are:

================== ================================ =====================================================
element            admittance                       taken from
================== ================================ =====================================================
on device          1 / R                            branch admittance at 10 MHz, R = Re(1 / y)
off device         j w C                            branch admittance at 2.441 GHz, C = Im(y) / w
DC block           j w C_blk                        branch admittance port to inner node at 2.441 GHz
node to ground     1 / (R_b + 1 / (j w C_j))        row sum of the nodal admittance at 2.441 GHz
ant_l, ANT to VSS  1 / (R_L + j w L)                ant_l's own one-port at 2.441 GHz
ports              50 ohm                           
================== ================================ =====================================================

The node-to-ground element is the junction capacitance of the drain and
source diffusions reached through the body network (R_b), which is the
term that carries most of the loss beyond the on-resistance. For ``x_ret``
it is the shunt return capacitor, and for the port nodes the bottom plate of
the DC block. The nodal admittance matrix of the model is reduced onto the
three ports (Kron reduction), and scikit-rf converts it to S-parameters in
50 ohm over 2.400 to 2.4835 GHz (36 points, as in sp_tx). Couplings between
nodes that no device or block joins (for example the extracted wiring
capacitance between ``ant_n`` and ``rx_n``) are left out.

The stacks are quoted as a designer would: series on-resistance R_on is the
sum of the two on devices, and the off capacitance of a stack is the series
combination of its two devices.

Block runs
----------

The bench runs three decks at the corner, each one ngspice thread:

=================== ==============================================================================
deck                run
=================== ==============================================================================
model_sp.sp         the whole circuit (``wanswitch_analog`` with the extracted core) as sp_tx and
                    sp_rx, sp at 2.441 GHz in TX mode and then in RX mode; also prints ``vb``
model_core.sp       the core and ant_l alone, gates at VDD33 or 0, ``vb`` held at the whole
                    circuit's value; every RF node held by its own source, one node driven at a
                    time, short-circuit currents give the nodal admittance at 10 MHz and 2.441 GHz,
                    and ant_l on a port of its own gives its impedance
model_tone.sp       the core and ant_l alone in TX mode, a 2.441 GHz tone into TX stepped 0, 4, 6,
                    8, 10 dBm (available), 50 ohm at ANT and RX, 5 ps step
=================== ==============================================================================

The nodal admittance is taken from short-circuit currents in ac runs
because ngspice's sp analysis did not finish with ten or more ports.

Parameters per corner
---------------------

From the model bench in the fresh-clone ``.ci/run`` of commit 82f8e9c
(extracted core, drawn coil; TX mode, RX mode gives the same values within
0.1 fF and 0.001 ohm):

========= ======= ======== ======== ========= ============== ============== ============== ======== ==========
corner    R_on    C_off    R_on     C_off     ant_n C_j, R_b tx_n C_j, R_b  se_mid C_j,    C_blk    ant_l L,
          series  series   shunt    shunt                                   R_b                     R_L
          ohm     fF       ohm      fF        fF, ohm        fF, ohm        fF, ohm        pF       nH, ohm
========= ======= ======== ======== ========= ============== ============== ============== ======== ==========
tt        5.86    46.4     52.7     5.16      454, 3.9       275, 7.7       443, 3.5       25.04    3.70, 3.76
ss_hot    8.84    45.1     79.5     5.03      481, 3.7       291, 7.2       471, 3.4       27.54    3.70, 4.29
ss_cold   5.99    46.6     53.9     5.19      467, 3.5       284, 6.7       460, 3.4       27.53    3.70, 3.46
ff_hot    6.06    45.8     54.5     5.10      442, 4.5       267, 9.6       428, 3.7       22.54    3.70, 4.29
========= ======= ======== ======== ========= ============== ============== ============== ======== ==========

The port nodes carry 141 fF of bottom plate at every corner.

Agreement with the transistors
------------------------------

Insertion loss at 2.441 GHz from the same run. "Without C_j" drops the
node-to-ground element of every node that holds a device junction (``ant_n``
and the inner nodes of both arms, not the returns or the ports) and keeps
everything else. TX and RX modes agree within 0.001 dB.

========= ============= ================ ================ =========== =========
corner    model IL dB   transistors dB   without C_j dB   il_err_db   IIP3 dBm
========= ============= ================ ================ =========== =========
tt        1.107         1.114            1.133            0.007       33.05
ss_hot    1.476         1.482            1.460            0.007       31.48
ss_cold   1.113         1.118            1.133            0.005       32.37
ff_hot    1.165         1.174            1.179            0.009       33.39
========= ============= ================ ================ =========== =========

il_err_db is the larger of the TX and RX errors. The specification allows
0.2 dB. Without the junction admittances the model reads 0.02 to 0.03 dB
more loss at three corners and 0.02 dB less at ss_hot. Two effects nearly
cancel there: the junctions' loss through the body network goes, and the
antenna node, whose resonance with ant_l counts on the junction
capacitance, moves off it. With ant_l on the pin side of the ANT block the
two are about equal. Before the coil was moved they were not, and without
the junctions the model missed by 0.21 dB at ss_hot and 0.26 dB at tt.

``make model`` runs the bench at every corner and writes the band sweeps
(``model_tx_CORNER.s3p``, ``model_rx_CORNER.s3p``) and ``table.txt`` to
build/model, and ``make model CORNER=tt`` runs tt alone into
build/model_tt. ``make sp MODE=tx CORNER=tt VIEW=model`` prints the model's
spot table at 2.402, 2.441 and 2.480 GHz from a model bench run at that
corner, tagged ``model``. At tt it gives 1.16 dB of loss across the band,
isolation from 45.25 to 44.99 dB and S11 from -24.8 to -20.8 dB, against
44.6 dB and -20.5 dB worst in band from sp_tx. Isolation and S11 are not
judged on the model, and the couplings that it leaves out account for the
difference.

Third-order coefficient
-----------------------

The complex gain from TX to ANT at each step of the tone is fitted by least
squares over the last four cycles of the step. A memoryless
y = a1 x + a3 x^3 driven at amplitude A (the incident peak in 50 ohm) gives
a fundamental gain a1 (1 + 3/4 (a3/a1) A^2), which is linear in a1 and a3,
so a3/a1 follows from all levels at once. The input intercept and the
compression point then follow as

- A_IP3 = sqrt(4/3 |a1/a3|),
- A_1dB = sqrt(0.145 |a1/a3|),

each converted to dBm in 50 ohm.

A level enters the fit only while every RF node of the TX path (``ant_n``,
``tx_se_mid``, ``tx_n``) stays above 0 V over the fitted cycles. Below that
level the drain and source junctions to the grounded body start to conduct,
and the gain then falls because the swing is clamped, not as a cubic; fits
that include such steps disagree with each other by several dB. The bench
prints the levels that it used and the lowest node voltage of each step,
and fails when fewer than three levels remain. In the run above every
corner used 0, 4, 6, 8 and 10 dBm. The closest to the onset was ss_hot at
10 dBm (lowest node 0.031 V).

a3/a1 came out between -0.0022 - 0.0057j (ff_hot) and -0.0051 - 0.0080j
per V squared (ss_hot). The compression point from a3/a1 (21.8 dBm at
ss_hot, up to 23.8 dBm at ff_hot) is a cubic extrapolation only. The TX
P1dB of the switch is set by junction clamping and is the p1db bench's
figure (see "Settled P1dB").

The sinking path on ``vb`` and the balancing capacitors of the shunt stacks
leave the cubic term where it was. On the circuit with both (``signoff sim
signoff/wanswitch.toml model --corner ss_hot`` on the working tree of
commit 7d004c7) the bench fitted a3/a1 = -0.005046 - 0.008138j per V squared
at the same levels, a compression point from it of 21.80 dBm, an IIP3 of
31.44 dBm and a model error of 0.006 dB. The sinking path conducts only
above the clamping onset, outside the levels that the fit uses, so it
changes the settled compression (+16.7 dBm at ss_hot) and not the model.
The model therefore carries no clamping, and its compression point stands
above the switch's real one.

Two-tone comparison
-------------------

The comparison below was run before ant_l was drawn and moved to the pin,
with the lumped coil at ``ant_n``, and has not been repeated since.
``make twotone`` runs the model bench at tt and then
``python -m wanswitch.twotone`` on the same header and cells: two tones at
2.431 and 2.451 GHz into TX in TX mode (core and ant_l alone, as in the
tone run), each at -3, 0 and +3 dBm available, 8 ns to settle and a 50 ns
window (one beat period) per level, 10 ps step. The tones, the IM3 products
at 2.411 and 2.471 GHz and the IM5 products are fitted together at ANT, and
the larger IM3 product is used. It took 123 s of CPU including the model
run.

========= ============== ============ ============ ============
tone dBm  fund. out dBm  IM3 out dBm  IIP3 dBm     lowest V
========= ============== ============ ============ ============
-3        -4.18          -77.24       33.53        0.643
0         -1.18          -68.30       33.56        0.465
+3        1.82           -57.58       32.70        0.218
========= ============== ============ ============ ============

The IM3 slope is 3.28 dB per dB. The transistors' two-tone IIP3 is
33.3 dBm (mean of the three levels), against 32.6 dBm from the model's
a3/a1 at tt, 0.6 dB apart. The steepening slope at +3 dBm, where the lowest
node is at 0.22 V, shows the onset of clamping.

Bench time
----------

In the fresh-clone ``.ci/run`` of commit 82f8e9c the bench's processes
took 1.2 core-minutes for all four corners, about 17 s a corner, read from
/proc every 2 s.

Test fault
----------

tests/faults/fault_circuit_model.patch enters the temperature coefficient
of the metal in the coil's subcircuit as 0.039 in place of 0.0039, so the
coil's series resistance is about 3.3 times its value at 85 C and the loss
at the hot corners rises with it, in the model (which takes ant_l's
impedance from its own run at the corner) as in the transistors. With the
patch on a copy, ``signoff sim signoff/wanswitch.toml sp_tx --corner
tt,ss_hot,ss_cold,ff_hot`` (the subcircuit of commit 30fb307, solved with
its ports at the ends of the stubs) gave il_db 1.14 dB at tt, 1.90 dB at ss_hot,
1.59 dB at ff_hot and 0.76 dB at ss_cold, where the resistance goes
negative, so row il_tx fails at ss_hot. In the fresh-clone run of 82f8e9c
signoff reported the fault caught. The model moves with it: with the patch
on a scratch clone of 6c28984, ``signoff sim signoff/wanswitch.toml model
--corner ss_hot`` gave the model's TX loss at 2.441 GHz as 1.879 dB against
the transistors' 1.887 dB, where the fresh-clone run of 6c28984 without the
patch gave 1.476 dB and 1.482 dB.

