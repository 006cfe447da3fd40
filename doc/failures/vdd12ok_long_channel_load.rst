Long-channel load of vdd12ok
============================

The first load of ``vdd12ok``, eight hv PMOS of 0.3/100 um gated by VDD12,
stopped the start-up bench at tt with VDD33 = 3.0 V on "timestep too small"
at node ``sense``. In a block deck with both supplies ramped in 1 us, the
inner nodes of the stack fell to -11.7 V, which no charge path in the
circuit can explain. At 100 um the channel transit time is close to 1 us,
so the quasi-static PSP charge model draws the whole inversion charge from
the small inner nodes at once; 20 um devices still went to -0.6 V and 10 um
devices stayed above 0 V. The load is now thirteen 0.3/10 um devices, a
diode-connected one on top and twelve gated by VDD12, which passes 17 nA at
ff_hot. The start-up pull-up of ``det`` had the same 100 um devices and was
changed the same way. Runs: ``ngspice -b`` on the start-up deck with the
kit's tt sections, and the vdd12ok ramp deck at tt.
