ESD at the antenna pin
======================

ANT is DC-grounded through the macro. ant_l runs from the pin to VSS on the
pin side of the ANT DC block, so a strike on ANT returns through about
2.2 ohm of coil metal and 3.7 nH to VSS, and the block's MIM and the
switch behind it see only what the coil lets through. The ANT pad must
carry no diode clamps. Every ESD diode of the kit at the pin is a junction
to the substrate, which conducts once the pin falls below about -0.6 V, so
a diode string of any length would clip the negative half-cycle of the RF
signal (about +5.6 dBm in 50 ohm). TX and RX face their DC blocks, and
their protection is the integrator's.

Bench
-----

The esd bench (``python -m wanswitch.esd``, ``benches/esd.sp``) applies a
2 kV human-body strike to ANT: 100 pF discharged through 1.5 kohm, with
1.5 uH in series for a 2.2 ns rise, the fast end of the waveform. The
charged capacitor is a step of the strike voltage behind the uncharged
100 pF, which keeps the operating point of the powered case. It runs
``wanswitch_analog`` with the extracted core and the drawn coil, TX and RX
loaded by 50 ohm, in four cases: each polarity with the supplies at 0 V,
and each polarity with the supplies up and the switch in TX mode. Each
transient runs 305 ns, two time constants of the discharge, which holds
every peak, with the step held to at most 1 ns. In the raw files of the
fresh-clone run of ddde13d the three figures peak within about 1 ns of the
strike's onset at 5 ns, where the truncation error sets a shorter step;
the later maxima of single cases (gate to body in the negative strike with
the supplies up, at about 120 ns) are lower and vary slowly. Without the
bound the step limit was the print step of 0.1 ns, and about three
quarters of each case's 3,100 to 3,400 time points fell after 60 ns. With
it, a run at ff_hot took 400 to 670 points a case and 45 s for the four
cases, and printed every figure within 5 mV of that run at that corner
(pin 8.083 V against 8.087 V, gate 5.605 V against 5.610 V, MIM 5.221 V
against 5.223 V); the time of the worst gate above 3.3 V read 0.5 ns
against 0.6 ns. The bench finds every cap_cmim and sg13_hv_nmos of sw_core in
the netlist that it simulates and prints the worst voltage across any MIM,
the worst gate to source or drain voltage of any device, and the worst
pin voltage.

``make esd`` runs it at every corner into build/esd, and ``make test`` runs
it after the sign-off, because no row of the specification judges it.

Results
-------

From ``bash .ci/run`` in a fresh clone of commit 8c72004 (build/esd), on the
core with the balancing capacitors across the upper shunt devices and the
sinking path on ``vb``, with the 1 ns step bound. Against the run of
ddde13d, with the 0.1 ns bound on the same circuit, the voltages moved by
at most 5 mV; the time above 3.3 V of the longest case is the same in
both, and that of one case at ff_hot fell from 0.6 to 0.5 ns. The table
before gave 0.5 ns at tt and 0.7 ns at ff_hot from an earlier run; the
run of ddde13d read 0.4 and 0.6 ns there. The time is the longest of the
four cases:

======= ======= ============ ===================== ==================
corner  pin V   across a MIM gate to source or     worst gate above
                V            drain V               3.3 V, ns
======= ======= ============ ===================== ==================
tt      8.05    4.76         5.60                  0.4
ss_hot  8.18    5.05         5.77                  0.7
ss_cold 8.00    4.39         5.59                  0.4
ff_hot  8.08    5.22         5.61                  0.6
======= ======= ============ ===================== ==================

The peak current is 1.30 A in every case. The pin's peak comes in the
first nanoseconds of the positive strike, from the coil's inductance
against the rise of the current, and the pin then follows the current
through the coil's resistance. The worst MIM voltage is across the ANT
block in the negative strike: the pin falls to about -6 V while ``ant_n``
stays within about a volt of ground, and the block carries the rest. The worst gate
voltage is that of an off RX series device, whose gate is held low through
its 50 kohm resistor while ``ant_n`` follows the pin up in the positive
strike.

The MIM voltage is under a third of the 15 V minimum breakdown of the
process specification. The gate voltage exceeds the 3.3 V maximum gate
voltage of the HV NMOS, an operating rating, for under 1 ns per strike;
the process specification gives no rating for a pulse, so that margin is
not established by this bench. With the supplies up, the TX series gates,
on at VDD33 behind their resistors, are lifted with their channels and
reach 7.4 to 8.2 V against the body. Their source and drain rise with
them, and their gate to source or drain voltage is within the worst
figure of the table. Charged-device strikes and strikes on TX and RX are
not simulated.
