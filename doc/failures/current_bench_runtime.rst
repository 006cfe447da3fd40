Current bench run time
======================

The first current bench ran 14 us of transient with a 1 ns step limit, and
it had not finished when signoff stopped it after 30 minutes
(``signoff sim signoff/wanswitch.toml current --corner tt``). The
gate-level sequencer alone is 2012 PSP transistors, and a 0.4 us slice of it
with its clock running took 200 s, about 0.35 s for each of 533 time
points. The timeline was cut to 6 us (TX averaged from 3 to 4 us,
power-down from 5 to 6 us) and the step limit raised to 10 ns. A second
attempt that also relaxed reltol to 1e-3 halved the time points on the same
slice (the supply average moved from 24.62 to 24.46 uA), but the whole
bench then stopped at 2.57 us with "timestep too small" at the clock
buffer, after 19 minutes at tt. The bench therefore keeps the project's
reltol of 1e-4, and it needs more than the 30 minutes that signoff allows a
run by default.
