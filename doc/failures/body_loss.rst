Body resistance loss in the switch stacks
=========================================

The first core, with 500 um series devices in 50 fingers of 10 um and a
6.6 nH antenna inductor of Q 10, lost 2.17 dB at tt and about 2.5 dB at
ss_hot, against a budget of 1.5 dB. The sg13_hv_nmos model carries a body
network (rbulko and rwello of 0.002 ng/w ohm) in series with the junction
capacitance, which reaches about 200 ohm for 10 um fingers and turns the
junction capacitance of every node into a shunt loss. Wide fingers bring
that resistance down, so the series devices now use four fingers of
150 um, and the inductor was widened to 14 um for a Q of 13.5. The loss was
seen in an ngspice sp run of sw_core and ant_l alone with DC gate drive at
tt, and the cause was isolated by sweeping ng of a single 500 um device
between two 50 ohm ports, where a 10 um finger lost 0.85 dB against 0.56 dB
for a 100 um finger at the same on-resistance.
