Sequencer logic verification
============================

The sequencer RTL (``rtl/seq.sv`` with ``rtl/seq_clock_gate.sv``) is checked in
Icarus by two testbenches besides its directed test. ``tb/seq_check_tb.sv``
compares the outputs with a reference model of the state table on every
cycle, and ``tb/seq_reset_tb.sv`` counts outputs that are unknown after reset.
Both are run by the command bench ``logic`` (``python -m wanswitch.logic``),
which feeds the rows ``logic_bench`` and ``logic_reset`` of the sign-off.

Command bench
-------------

The bench compiles each testbench with the RTL of the checkout
(``iverilog -g2012 -Wall``), runs it with ``vvp -n`` in ``$SIGNOFF_DIR`` and
reads the one result line of its log.

=================== ========================= =========================
figure              testbench                 row
=================== ========================= =========================
``failures``        ``tb/seq_check_tb.sv``    ``logic_bench``, at most 0
``reset_unknowns``  ``tb/seq_reset_tb.sv``    ``logic_reset``, at most 0
=================== ========================= =========================

A compile error, a non-zero exit of ``vvp``, a missing, repeated or
unparsed result line, or a run over 600 s makes the bench print
``failures = failed`` and ``reset_unknowns = failed`` and exit with 1. The
coverage table of the random sequence is printed ahead of the figures. The
parsing is tested in ``tests/test_logic.py``. The bench has no corners,
since no corner bears on an RTL simulation.

::

    signoff sim signoff/wanswitch.toml logic --out /tmp/logic/sim

Run on the working tree of commit df40aa0, both figures were 0. The bench
alone (``SIGNOFF_DIR=... .venv/bin/python -m wanswitch.logic`` under
``/usr/bin/time``) took 2.9 s of user time and 3.0 s of wall time, about
0.05 core-minutes.

Reference model
---------------

The model is written from the state table of the wake-up sequencer and shares
no code with the RTL. It holds the state, the cycles spent in it, the run of
consecutive synchronised ``ready_in`` samples in WAKE, the applied mode, and
two synchroniser stages for each of ``pd``, ``mode`` and ``ready_in``. At each
rising edge of ``clk`` with ``rst_n`` high the stages shift, and the state
logic acts on the second stages as they were before the edge.

=========== ========================================================
state       left at the edge where
=========== ========================================================
OFF         ``pd`` is synchronised low, to PRECHARGE
PRECHARGE   ``pd`` is synchronised high, to OFF; else the 64th edge, to WAKE
WAKE        ``pd`` high, to OFF; else the 4th consecutive ``ready_in`` sample,
            to ON with the synchronised ``mode``; else the 2048th edge, to FAIL
ON          ``pd`` high, to DOWN; else ``mode`` differs from the applied mode,
            to BREAK
BREAK       ``pd`` high, to DOWN; else the 16th edge, to ON with the
            synchronised ``mode``
DOWN        the 16th edge, to OFF
FAIL        ``pd`` is synchronised high, to OFF
=========== ========================================================

``bias_en`` is high outside OFF and FAIL, ``pre`` in PRECHARGE, and ``tx_on``
or ``rx_on`` in ON after the applied mode. READY is high in ON from the 16th
edge, except while ``pd`` or either ``pd`` stage is high, or ``mode`` or
either ``mode`` stage differs from the applied mode. It therefore falls at
once on a raw request. ``rst_n`` low puts the model in OFF with the ``pd``
stages high and every output low.

The model ignores the clock gate and the clock stop. The gate closes only
while every stage already holds its pin's level, so the edges it removes
would change nothing in the model, and the partial edges that the stop lets
through can only move the synchronisers.

Comparison
----------

The model steps 0.25 ps after each rising edge of ``clk``, and the outputs
``ready``, ``rx_on``, ``tx_on``, ``pre`` and ``bias_en`` are compared with
it right after the step, 0.5 ps after each falling edge, and 0.5 ps after
every change of ``pd`` or ``mode`` (READY's combinational fall) or of
``rst_n``. Every input change is either in the instant of a clock edge or at
least 1 ps away from one, so no comparison meets an input change. A
mismatch, X and Z included, counts one failure, and the first 40 are
printed with the model's state.

An input that changes in the same instant as a clock edge may be sampled
before or after it. The model then follows both readings as separate
branches, up to 16, and drops each branch whose outputs differ from the
sequencer's. A failure is counted only when no branch agrees. Branches that
reach the same state are merged.

Directed sequences
------------------

The sequences of the directed test are replayed with the model as the
judge, about 10,700 cycles in all:

* wake to TX, TX to RX, power-down through DOWN, and a second wake without
  reset,
* ``pd`` raised in PRECHARGE, in WAKE and in BREAK,
* FAIL after the wake timeout, left once by ``pd`` and once by ``rst_n``,
  with a late ``ready_in`` in FAIL,
* one-cycle and three-cycle ``ready_in`` pulses in WAKE,
* ``mode`` toggling in WAKE and in BREAK, ending in either mode,
* one-cycle ``mode`` and ``pd`` pulses in a settled ON, and ``mode`` low for
  a third of a cycle at four phases,
* ``mode`` changing in the instant of a clock edge (blocking and non-blocking)
  and 1 ps either side, ``pd`` in the instant of a clock edge, alone and
  together with ``mode``,
* ``pd`` falling in a settled OFF at ten clock phases, and low for a third of
  a cycle at eight phases,
* ``rst_n`` asserted in each of the seven states.

Random sequence
---------------

The random sequence runs for 20,000 cycles with the seed 1 (parameters
``CYCLES`` and ``SEED``, drawn with ``$random``). In each cycle the inputs
change at one random offset from the rising edge, on the edge itself in 4%
of the cycles. The probabilities depend on the model's state, so that every
state and transition is reached:

========== ===========================================================
state      changes per cycle
========== ===========================================================
OFF        ``pd`` falls (10%) or rises again (6%), ``mode`` and
           ``ready_in`` toggle
PRECHARGE  ``pd`` rises (0.4%), ``ready_in`` toggles (ignored)
WAKE       12% of the wakes keep ``ready_in`` low with no ``pd`` and no reset
           until FAIL; in the others ``ready_in`` is random (35% high) for up
           to 40 cycles and then high, and 15% of them raise ``pd`` at a
           random cycle among the first 60
ON         ``mode`` toggles (4%, 30% of them back in the next cycle),
           ``pd`` rises (1.5%)
BREAK      ``mode`` toggles (6%), ``pd`` rises (3%)
DOWN       ``mode`` and ``pd`` toggle (10% each, ignored)
FAIL       ``pd`` rises (3%) and falls again
========== ===========================================================

``rst_n`` is pulled low at 0.3 to 2.5% per cycle depending on the state,
and released at a random offset in one of the next three cycles, never in
the instant of a clock edge. ``pd`` and ``mode`` toggle at random during reset. The counts
below are from the run above. A table transition or a state that the
sequence never reaches, or one with no reset in it, counts as a failure, as
does a model transition outside the table.

========== ======= ====== ======
state      entries cycles resets
========== ======= ====== ======
OFF        62      1043   8
PRECHARGE  108     4696   24
WAKE       53      11936  4
ON         69      1193   5
BREAK      45      611    5
DOWN       28      423    4
FAIL       5       98     3
========== ======= ====== ======

====================== =====
transition             count
====================== =====
OFF to PRECHARGE       108
PRECHARGE to OFF       31
PRECHARGE to WAKE      53
WAKE to OFF            5
WAKE to ON             38
WAKE to FAIL           5
ON to BREAK            45
ON to DOWN             19
BREAK to ON            31
BREAK to DOWN          9
DOWN to OFF            24
FAIL to OFF            2
====================== =====

READY fell between clock edges 23 times, and 72 input changes fell in the
instant of a clock edge. The whole run has 30,592 clock edges and 62,660
comparisons. With the seeds 7 (200,000 cycles), 11, 12 and 13 (60,000
cycles each) the unchanged RTL also gave no failure.

Reset test
----------

``tb/seq_reset_tb.sv`` samples every output at a quarter of a period, an
eighth of a period off each clock edge, from the first falling edge of
``rst_n`` to the end, and 1 ps after every reset edge. Each output that is X
or Z at a sample counts one unknown. After the first reset edge the inputs
are unknown only while ``rst_n`` is low, and they are defined before it
rises.

* At power-up ``clk``, ``rst_n``, ``pd`` and ``ready_in`` are X and ``mode``
  is Z. The clock then starts, ``rst_n`` falls with the inputs still unknown,
  and after release the sequencer wakes to TX.
* ``rst_n`` falls in each of the seven states and the inputs turn X or Z 1 ps
  later. After release with ``pd`` high or low the sequencer wakes again.
* ``rst_n`` is asserted and released with the clock stopped low (and X for
  two periods), and with it stopped high.
* ``rst_n`` rises in the instant of a clock edge with ``pd`` low.

Each scenario checks that it reached its state or READY, by the outputs.
A scenario that misses prints ``reset test incomplete`` in place of the
result line, which the bench reads as a failure. The run above took 17,486
samples and gave ``reset_unknowns = 0``.

With scratch copies of ``rtl/seq.sv`` edited by hand, a missing reset of
``tx_on`` gave 108 unknowns and a missing reset of the ``settled`` flip-flop
77. A missing reset of the ``pd`` synchroniser gave none, because the
outputs stay low in OFF while the stages are unknown.

Planted fault
-------------

``tests/faults/fault_logic.patch`` enters the last BREAK count as 14 in
place of 15, so the dead time between the throws lasts 15 cycles. The
sign-off applies it to a copy of the project and expects ``logic_bench`` to
fail (``[[fault]]`` ``fault_logic``). Applied with ``patch -p1`` to a copy
of ``rtl/``, ``tb/`` and ``wanswitch/``, the bench gave ``failures = 269``
(first at 4359 ns, where the throw rose one cycle early) and
``reset_unknowns = 0``. The directed test fails on it as well.

Other one-line edits of scratch copies of ``rtl/seq.sv`` were run through
the check bench in the same way, and each was caught:

=========================================== ========
edit                                        failures
=========================================== ========
precharge ends one cycle early              600
wake timeout one cycle early                16
READY one cycle early                       118
``ready_in`` qualified on 3 samples         949
DOWN one cycle longer                       108
READY without the second ``mode`` stage     454
READY gated by the second ``pd`` stage only 292
=========================================== ========

The fresh-clone CI run of commit 18c0d1e on two cores gave the same figures, and caught fault_logic.
