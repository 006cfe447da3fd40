Wake-up sequencer
=================

The sequencer (module ``seq``) holds both throws off until the ready
detector reports that the bias has settled, then applies the requested mode.
It runs from VDD12 on the 32 MHz system clock, shares one 11-bit counter
between all of its timed states and keeps its clock stopped whenever nothing
is pending, so that it draws leakage only in power-down and in a settled ON
state.

Ports
-----

========== ========= ===================================================
port       direction function
========== ========= ===================================================
clk        input     32 MHz clock
rst_n      input     asynchronous reset, active low, forces OFF
pd         input     power-down request, high = down
mode       input     requested mode, high = TX, low = RX
ready_in   input     detector output, asynchronous
bias_en    output    enables the bias divider and the detector
pre        output    enables the low-impedance precharge string
tx_on      output    TX throw on
rx_on      output    RX throw on
ready      output    high when the requested mode is applied and settled
========== ========= ===================================================

All outputs except ``ready`` come straight from flip-flops, so the level
shifters never see a decoding glitch. ``ready`` is gated combinationally by
the raw ``mode`` and ``pd`` pins, as described below.

States
------

One cycle is 31.25 ns. The counter is cleared on entry to every timed state.

=========== ======= === ===== ===== ====================================================
state       bias_en pre tx_on rx_on leaves when
=========== ======= === ===== ===== ====================================================
OFF         0       0   0     0     pd low, to PRECHARGE
PRECHARGE   1       1   0     0     64 cycles, to WAKE; pd high, to OFF
WAKE        1       0   0     0     ready_in high on 4 consecutive cycles, to ON;
                                    pd high, to OFF; 2048 cycles, to FAIL
ON          1       0   mode  !mode pd high, to DOWN; mode differs from the applied mode,
                                    to BREAK
BREAK       1       0   0     0     16 cycles, to ON with the mode then requested;
                                    pd high, to DOWN
DOWN        1       0   0     0     16 cycles, to OFF
FAIL        0       0   0     0     pd high, to OFF; rst_n low
=========== ======= === ===== ===== ====================================================

``ready_in`` is ignored in PRECHARGE, which also covers the detector's own
start-up. In WAKE it must be seen high on four consecutive synchronised
samples, so a single early comparator decision is not taken as ready. The
mode applied on entry to ON is the synchronised ``mode`` of that cycle, and
it is held in the ``tx_on`` flip-flop for as long as ON lasts.

FAIL is entered when the detector does not report ready within 2048 cycles
of WAKE, as happens when VDD33 is absent at PD release. The bias is
switched off there, and the sequencer waits for the controller to raise
``pd`` (after which a fall of ``pd`` starts a new precharge) or to reset it.

READY
-----

In ON the counter runs to 16 and rests there, and ``ready`` rises when it
arrives, 16 cycles (500 ns) after the throw was switched on. ``ready`` is
low at once, without waiting for a clock edge, while ``pd`` is high or
``mode`` differs from the applied mode at the pin or in either synchroniser
stage. A controller that changes ``mode`` can therefore rely on ``ready``
falling in the same instant and rising again only after the new throw has
settled.

Synchronisers and clock gate
----------------------------

``pd``, ``mode`` and ``ready_in`` each pass a two-flop synchroniser before
they reach the state logic. ``pd`` and ``mode`` must be synchronised as well
as ``ready_in``, because a raw request that changes at a clock edge can be
captured by the state flip-flops and missed by the counter flip-flops. In ON
with the counter resting at 16, such a split capture enters BREAK with the
counter still at 16, BREAK ends after one cycle instead of sixteen, and both
series stacks conduct together for a moment. With the synchronisers every
state and counter flip-flop sees the same, already settled, value.

The clock is gated by a latch that is transparent while its clock input is
low (``rtl/seq_clock_gate.sv``), which synthesis maps onto the kit's
``sg13g2_lgcp_1``. The gate is open in PRECHARGE, WAKE, BREAK and DOWN. In
OFF, ON and FAIL it is open only while a request is pending, which is
decided from the raw pins so that the synchronisers get their clock:

* in OFF while ``pd`` or either ``pd`` stage is low,
* in FAIL while ``pd`` or either ``pd`` stage is high,
* in ON while the counter has not reached 16, or ``pd`` or either of its
  stages is high, or ``mode`` or either of its stages differs from the
  applied mode.

A request that changes while ``clk`` is high reaches the gate at the next
low phase, so ``gclk`` never carries a shortened pulse while ``clk`` reaches
the latch. The synchroniser for ``pd`` resets to high, so a reset with ``pd``
low starts the wake-up after two cycles. Reset release needs no synchroniser
of its own, since the first edges after release only move the synchronisers
and the state stays in OFF for at least two cycles.

Clock stop in power-down
------------------------

A closed gate still leaves the latch clocked at 32 MHz, which draws about
0.6 uA, several times the power-down budget. In OFF the raw ``pd`` therefore
stops ``clk`` ahead of the latch. The stop is

``clock_stop = rst_n & pd & (state == OFF) & (pd_sync == 2'b11)``

and it holds the latch's clock input high through an ``sg13g2_or2_1``
(``clk`` on the input next to the supply, so that no internal node of the
gate toggles). With the latch clock held high the latch is opaque and
``gclk`` keeps its level, high after a DOWN and low after a reset.

.. list-table::
   :header-rows: 1

   * - event
     - effect on ``gclk``
   * - stop rises at the edge that enters OFF or fills both ``pd`` stages
     - none, because ``clk`` is high then
   * - stop rises at reset release
     - none, the latch closes on the closed gate
   * - ``pd`` falls while ``clk`` is high
     - none until ``clk`` falls, then full edges
   * - ``pd`` falls while ``clk`` is low
     - ``gclk`` falls at once, and the next ``clk`` edge follows a shortened
       low phase
   * - ``pd`` rises again within a cycle of its fall
     - an early edge if ``clk`` is low and the gate was open

Both edges that can come early or after a shortened low phase find every
state, counter and output flip-flop with its D equal to Q (OFF with ``pd_s``
high), so only the synchroniser stages can see a partial edge. The
stop waits for both ``pd`` stages, because an early edge with a stage still
low would pass the low into ``pd_s`` and could be followed at once by the
next ``clk`` edge. The stop is released while ``rst_n`` is low, so that the
latch is loaded with the closed gate during reset instead of holding an
undefined level through a power-down that starts from reset.

Implementation views
--------------------

================================ ==================================================
file                             content
================================ ==================================================
``rtl/seq.sv``                   state machine, counter, synchronisers
``rtl/seq_clock_gate.sv``        clock stop and latch-based clock gate
``rtl/seq_cosim.sv``             d_cosim wrapper, ``in = {ready_in, mode, pd,
                                 rst_n, clk}``, ``out = {ready, rx_on, tx_on, pre,
                                 bias_en}``
``synth/seq.ys``                 Yosys script for the gate-level netlist
``synth/clock_gate_map.v``       clock stop and gate onto ``sg13g2_or2_1`` and
                                 ``sg13g2_lgcp_1``
``synth/fanout.tcl``             buffer trees for nets above the fanout limit
``benches/seq_rtl.inc``          ``seq_rtl``: the RTL in d_cosim (Verilator)
``benches/seq_gates.inc``        ``seq_gates``: the gate-level netlist in kit cells
================================ ==================================================

Both SPICE wrappers have the pins ``clk rst_n pd mode ready_in bias_en pre
tx_on rx_on ready vdd12 vss``. In ``seq_rtl`` every input but ``clk``
passes a kit ``sg13g2_buf_1`` on ``vdd12`` before its ``adc_bridge``
(threshold at half of VDD12, 10 ps delay), and every ``dac_bridge`` output
(50 ps edges) passes another before it leaves, so each signal that enters or
leaves has the edge of a kit cell at transistor level. ``clk`` is a digital
node. The system bench drives it from a 32 MHz ``d_osc``, because the clock
reaches no analog block there, and an analog clock with its kit buffers set
the step of the whole run and took twice the iterations (see "System bench
convergence at ss_cold"). The current bench, where the sequencer is at
transistor level, drives its clock through a kit ``sg13g2_buf_4``. d_cosim lists vector bits from the most
significant, so the instance names the inputs from ``ready_in`` down to
``clk``. The model loads ``$ROOT/build/cosim/seq_cosim.so``.

``make gates`` maps the RTL with the kit's typical Liberty
(``sg13g2_stdcell_typ_1p20V_25C``) and writes ``build/gates/seq_gates.spice``,
a subcircuit ``seq`` with supply pins ``VDD VSS`` appended. Yosys takes the
pin order of every kit cell from stubs generated from the kit's cell SPICE,
and the Makefile adds the supply pins to each instance.

After mapping, ``synth/fanout.tcl`` splits every net that drives more input
pins than the Liberty's ``default_max_fanout`` of 8 into groups of at most
8, each behind one kit buffer, and stops the build if any net is still above
the limit. It runs first on ``gclk`` with ``sg13g2_buf_2``, which gives the
clock tree that the flow's clock tree synthesis would give, and then on
every other net with ``sg13g2_buf_1``. Without the tree the clock gate
drives all 31 clock pins, and ngspice stops at a clock edge with "timestep
too small" (see the note on the current bench's run time).

============================= ====================================
net                           buffers after the gate or driver
============================= ====================================
``gclk``                      4 ``sg13g2_buf_2`` (8, 8, 8, 7 pins)
``rst_n``                     4 ``sg13g2_buf_1`` (8 pins each)
an inverted state bit         3 ``sg13g2_buf_1`` (7, 7, 6 pins)
two decode nets               2 ``sg13g2_buf_1`` each (4 to 5 pins)
============================= ====================================

============================= ========
gate-level figure             value
============================= ========
cells                         221
flip-flops (sg13g2_dfrbpq_1)  31
clock gate (sg13g2_lgcp_1)    1
buffers from the fanout trees 15
largest fanout                8
transistors                   2114
area                          3295 um2
============================= ========

Yosys recodes the state register one-hot, which accounts for 31 flip-flops
against the 27 bits of the RTL.

Make targets
------------

============ ===========================================================
target       action
============ ===========================================================
rtl-test     Verilator lint (``-Wall``) and the directed test in Icarus;
             fails unless the test prints ``failures = 0``
cosim        ``build/cosim/seq_cosim.so`` through ``ngspice vlnggen``
gates        ``build/gates/seq_gates.spice``
build        ``cosim`` and ``gates``
============ ===========================================================

Directed test
-------------

``tb/seq_tb.sv`` drives the sequencer with a 32 MHz clock and checks its
outputs itself. Monitors run through the whole test and count a failure
when both throws are on, a throw rises less than 16 cycles after the other
one fell, ``ready`` rises less than 16 cycles after its throw, ``ready`` is
high while ``pd`` is high or ``mode`` differs from the applied mode, a throw
or the precharge is on without the bias, or an output is unknown after
reset. A further monitor flags every partial ``gclk`` edge (one that ``clk``
did not make, or one after a shortened low phase) and counts a failure if
any state, counter, streak or output flip-flop changes on it. The directed
sequences are:

* wake to TX with the precharge, qualification and settling times checked
  to the cycle, then TX to RX, then power-down through DOWN, with the gated
  clock checked to stop in ON and OFF and the latch clock checked to stop
  in OFF,
* ``pd`` raised during PRECHARGE and during WAKE,
* ``ready_in`` never coming: FAIL after 2048 cycles, left once by ``pd`` and
  once by ``rst_n``,
* one-cycle and three-cycle ``ready_in`` pulses in WAKE, which must not
  count,
* ``mode`` toggling in WAKE and in BREAK, and ``pd`` raised in BREAK,
* ``mode`` changing in the same instant as a clock edge in a settled ON
  state (blocking and non-blocking assignment at the edge, 1 ps before and
  1 ps after), each of which must give a 16-cycle BREAK, and ``pd`` at a
  clock edge, which must give a 16-cycle DOWN,
* ``pd`` falling in a settled OFF at ten clock phases (blocking and
  non-blocking at the rising edge, 1 ps after it, a quarter period, 1 ps
  before, at and 1 ps after the falling edge, three quarters, and 1 ps
  before the next rising edge), each of which must start the precharge two
  to three cycles later with at most one partial edge,
* ``pd`` low for a third of a cycle in a settled OFF at eight phases, after
  which the sequencer must be back in OFF with the latch clock stopped,
* ``rst_n`` asserted in each of the seven states.

The gate-level netlist was compared with the RTL by hand in Icarus, with the
kit's Verilog cell models stripped of their specify blocks: both were run
side by side for 400,000 cycles of random ``pd``, ``mode``, ``ready_in`` and
reset pulses (fixed seed, 1017 wake-ups), and their outputs agreed on every
cycle. This comparison is not a make target. The self-checking bench
against a reference model of the state table, and the reset test that
counts unknown outputs, are separate rows of the sign-off and are not part
of the directed test.

Supply current
--------------

With its clock running, the gate-level sequencer draws 24.6 uA from VDD12
at tt, measured in ngspice as the average over 200 ns of PRECHARGE with the
sequencer alone (reltol 1e-4). The gate therefore closes in OFF, FAIL and a
settled ON state, and in OFF the clock is stopped ahead of the latch as
well. In the timed states (about 2.5 us of wake-up, 500 ns of BREAK and
500 ns of DOWN) the current is not part of either current row.

The current bench (``benches/current.sp``, run by ``python -m
wanswitch.current`` as a command bench) places the gate-level sequencer
in front of ``wanswitch_analog`` with the 32 MHz clock and feeds the
sequencer from a VDD12 source of its own, so that its share is printed. It
releases reset with ``pd`` high and averages the power-down current over
cycles 4 to 12 (``pd_na``), then lowers ``pd`` at 0.4 us with ``mode`` high
and averages the TX current over cycles 100 to 108, after READY
(``active_ua``). The clock and control buffers and the load on READY are
fed from a separate bench supply. The power-down figure counts only with
``bias_en`` low and the latch clock held high over its window, and the TX
figure only with ``tx_on`` and READY high and ``gclk`` low; otherwise the
figure is printed as -1 and the run exits with an error. At a corner where
the limits judge ``pd_na`` alone (ff_hot) the run stops at 0.4 us, after
the power-down window, and prints no TX figure. The run times and the
choice of settings are in the note on the current bench's run time.

.. list-table:: ``signoff sim signoff/wanswitch.toml current --corner C`` at commit f06034c, when every run went on to TX; extracted core
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
   * - ``active_ua`` (row ``iactive``, at most 30 uA at tt)
     - 13.32 uA
     - 17.80 uA
   * - of which VDD33
     - 12.28 uA
     - 14.84 uA
   * - of which the sequencer
     - 1.04 uA
     - 2.95 uA
   * - ``pd_na`` (row ``ipd``, at most 100 nA at ff_hot, stretch)
     - not given
     - 1661 nA
   * - of which VDD33
     - not given
     - 20.2 nA
   * - of which the analog macro's VDD12
     - not given
     - 8.4 nA
   * - of which the sequencer
     - not given
     - 1632 nA

At tt the power-down figure is not given, because the current bench's time
step does not resolve the sequencer's current at the clock edges, which is a
large share of it there.

In ON the sequencer's current is the clock gate latch and the stop gate,
both still clocked, plus leakage. In power-down at ff_hot every share is
leakage, and the sequencer's kit cells draw 98% of it, so ``ipd`` is missed
(see the note on sequencer leakage at ff_hot).
