Clock-gate latch clocked in power-down
======================================

With the gate closed in OFF, ``clk`` still reached the ``sg13g2_lgcp_1``
latch and its internal clock inverters, which draw about 0.6 uA at 32 MHz
against the 100 nA power-down row. The raw ``pd`` now holds the latch's
clock input high in a settled OFF through an ``sg13g2_or2_1`` ahead of the
latch (``clock_stop`` in ``rtl/seq.sv``), as described under "Clock stop in
power-down" in the sequencer document.

The first form of the stop did not include ``rst_n``. After a reset with
``pd`` high the latch was never transparent, so it held an undefined level
for as long as ``pd`` stayed high. In the gate-level comparison with the
RTL (Icarus, kit Verilog cell models) every output went unknown at the first
fall of ``pd``, 6.1 us into the run. The stop is now released during reset,
which loads the latch with the closed gate, and the comparison then agreed
on every cycle of 400,000 with 1017 wake-ups. An AND form of the stop, which
forces the latch clock low instead of high, was tried in the directed test
and failed it twice: a ``pd`` pulse shorter than a cycle let a partial edge
move a state flip-flop.
