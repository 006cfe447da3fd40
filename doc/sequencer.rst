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

FAIL is entered only when the detector never reports ready. The bias is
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

The clock is gated by a latch that is transparent while ``clk`` is low
(``rtl/seq_clock_gate.sv``), which synthesis maps onto the kit's
``sg13g2_lgcp_1``. The gate is open in PRECHARGE, WAKE, BREAK and DOWN. In
OFF, ON and FAIL it is open only while a request is pending, which is
decided from the raw pins so that the synchronisers get their clock:

* in OFF while ``pd`` or either ``pd`` stage is low,
* in FAIL while ``pd`` or either ``pd`` stage is high,
* in ON while the counter has not reached 16, or ``pd`` or either of its
  stages is high, or ``mode`` or either of its stages differs from the
  applied mode.

A request that changes while ``clk`` is high reaches the gate at the next
low phase, so ``gclk`` never carries a shortened pulse. The synchroniser for
``pd`` resets to high, so a reset with ``pd`` low starts the wake-up after
two cycles. Reset release needs no synchroniser of its own, since the first
edges after release only move the synchronisers and the state stays in OFF
for at least two cycles.

Implementation views
--------------------

================================ ==================================================
file                             content
================================ ==================================================
``rtl/seq.sv``                   state machine, counter, synchronisers
``rtl/seq_clock_gate.sv``        latch-based clock gate
``rtl/seq_cosim.sv``             d_cosim wrapper, ``in = {ready_in, mode, pd,
                                 rst_n, clk}``, ``out = {ready, rx_on, tx_on, pre,
                                 bias_en}``
``synth/seq.ys``                 Yosys script for the gate-level netlist
``benches/seq_rtl.inc``          ``seq_rtl``: the RTL in d_cosim (Verilator)
``benches/seq_gates.inc``        ``seq_gates``: the gate-level netlist in kit cells
================================ ==================================================

Both SPICE wrappers have the pins ``clk rst_n pd mode ready_in bias_en pre
tx_on rx_on ready vdd12 vss``. In ``seq_rtl`` every input passes a kit
``sg13g2_buf_1`` on ``vdd12`` before its ``adc_bridge`` (threshold at half
of VDD12, 10 ps delay), and every ``dac_bridge`` output (50 ps edges) passes
another before it leaves, so each signal that enters or leaves has the edge
of a kit cell at transistor level. d_cosim lists vector bits from the most
significant, so the instance names the inputs from ``ready_in`` down to
``clk``. The model loads ``$ROOT/build/cosim/seq_cosim.so``.

``make gates`` maps the RTL with the kit's typical Liberty
(``sg13g2_stdcell_typ_1p20V_25C``) and writes ``build/gates/seq_gates.spice``,
a subcircuit ``seq`` with supply pins ``VDD VSS`` appended. Yosys takes the
pin order of every kit cell from stubs generated from the kit's cell SPICE,
and the Makefile adds the supply pins to each instance.

============================= ========
gate-level figure             value
============================= ========
cells                         203
flip-flops (sg13g2_dfrbpq_1)  31
clock gate (sg13g2_lgcp_1)    1
transistors                   2012
area                          3117 um2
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
reset. The directed sequences are:

* wake to TX with the precharge, qualification and settling times checked
  to the cycle, then TX to RX, then power-down through DOWN, with the gated
  clock checked to stop in ON and OFF,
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
* ``rst_n`` asserted in each of the seven states.

The same test also passes on the Yosys netlist with the kit's Verilog cell
models, which is run by hand and is not a make target. It is a directed
test. The self-checking bench against a reference model of the state table,
and the reset test that counts unknown outputs, are separate rows of the
sign-off and are not part of it.

Supply current
--------------

With its clock running, the gate-level sequencer draws 24.6 uA from VDD12
at tt, measured in ngspice as the average over 200 ns of PRECHARGE with the
sequencer alone (reltol 1e-4). This is why the clock must be blocked in
OFF, FAIL and a settled ON state, where only the clock gate and the input
pins see the clock. In the timed states (about 2.5 us of wake-up, 500 ns
of BREAK and 500 ns of DOWN) the current is not part of either current row.

The current bench (``benches/current.sp``) places the gate-level sequencer
in front of ``wanswitch_analog`` with the 32 MHz clock, releases reset and
``pd`` with ``mode`` high, and averages VDD33 plus VDD12 current from 3 to
4 us in TX (``active_ua``) and from 5 to 6 us after ``pd`` rose at 4 us
(``pd_na``). The clock and control buffers and the load on READY are fed
from a separate bench supply. Each average counts only if ``tx_on`` was
high, or ``bias_en`` low, over its whole window; otherwise the figure is
printed as -1 and the run exits with an error. At the project's reltol of
1e-4 one run at tt takes more than the 30 minutes that signoff allows by
default, so neither figure has been measured yet.
