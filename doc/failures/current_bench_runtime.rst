Current bench run time and convergence
======================================

The current bench runs the whole analog top with the synthesised sequencer
as kit cells at transistor level and the 32 MHz clock. For a long time it
gave no figure, because every setting faster than gear at reltol=1e-4
stopped with "timestep too small" at a clock edge. The cause was the clock
gate ``sg13g2_lgcp_1`` driving all 31 flip-flop clock pins, a fanout of 31
against the Liberty's limit of 8. With the buffer tree that ``synth/seq.ys``
now inserts (four ``sg13g2_buf_2`` after the gate, at most 8 pins each, and
``sg13g2_buf_1`` trees on every other net above 8), the bench runs to its
end at trap, reltol=1e-3 with KLU:

====== ============= ============= ===========================================
corner run time       figure        command
====== ============= ============= ===========================================
tt     8.4 min        13.32 uA      ``signoff sim signoff/wanswitch.toml
                      active_ua     current --corner tt --out DIR``
ff_hot 8.0 min        1661 nA       ``signoff sim signoff/wanswitch.toml
                      pd_na         current --corner ff_hot --out DIR``
====== ============= ============= ===========================================

Both runs are about 35,000 Newton iterations and 5,800 time points on one
thread, about 15 ms an iteration, and each prints both figures. This is
about 1.7 times the aim of 5 core-minutes a run. The bench fits signoff's
default time-out, so it no longer sets ``minutes``.

Before the clock tree
---------------------

The sequencer alone, with its counter running in PRECHARGE, took 397 s for
0.6 us (17 cycles) with the header's gear at reltol=1e-4: 2509 time points,
13562 Newton iterations and 28 ms an iteration. The precharge, the wake-up
and 16 cycles of ON take about 95 clocked cycles before the TX average can
start, so the bench needed about an hour at that setting. Every faster
setting stopped with "timestep too small" on the clock path, at a random
clock edge between 0.13 and 3.8 us:

============================================ ======================== ============================================
setting                                      where it stopped         node
============================================ ======================== ============================================
gear, reltol 1e-3, KLU                       2.57 us, tt              the clock buffer
trap, reltol 1e-3                            2.89 us tt, 1.10 us ff   ``xbrst.net1``, ``xbclk.net1`` (signoff run)
trap, reltol 1e-3, rshunt 1e14               0.32 us, tt              ``xbclk.net1``
gear, reltol 1e-3, rshunt 1e14               3.79 us, tt              ``xbclk.net1``
trap, reltol 1e-3, abstol 1e-10              1.45 us, tt              ``xbclk.net1``
gear or trap, 1 ns source edges              0.67 and 0.59 us, tt     ``xbclk.net1``
as above, buf_2 and 20 fF on ``clk``         1.12 and 1.39 us, tt     ``clk``, ``xbclk.net1``
as above, 2 kohm ahead of the clock buffer   0.14 us, tt              ``clk``
sine clock, sequencer alone                  55 to 135 ns, tt         ``xbclk.net1``
gear, reltol 1e-3, sequencer alone, 4 us     2.67 us, tt              ``xbrst.net1``
============================================ ======================== ============================================

The first row is from ``signoff sim signoff/wanswitch.toml current --corner
tt``, the second from the whole ``signoff run``, and the others from
``ngspice -b`` on the same deck with the kit's tt sections. A bisection with
31 kit flip-flops toggling at 16 MHz (trap, reltol 1e-3, 3 us) then found
the cause: clocked from a bench ``sg13g2_buf_4`` they finished, behind one
``sg13g2_lgcp_1`` driving all 31 clock pins they stopped at 1.4 us, and
with the ``sg13g2_lgcp_1`` driving 8 of them, or driving an ``sg13g2_buf_8``
that drives all 31, they finished.

With the clock tree
-------------------

The rows below were run with the clock tree and the clock stop in OFF, on
the bench with the analog top. The marked rows changed the outcome. Short
runs (0.5 us from reset, through the start of the precharge) compare cost
by Newton iterations, since the time of an iteration varied with the load of
the machine.

.. list-table::
   :header-rows: 1

   * - setting
     - span, corner
     - outcome
   * - **trap, reltol 1e-3, 100 ps ramps, clock tree**
     - 6 us, tt
     - **finished** on the earlier timeline (``pd`` rising at 4 us): 1013 s, 51,941 iterations, 9,492 points
   * - as above
     - 0.5 us, tt
     - 6,277 iterations, 132 s
   * - **as above, KLU**
     - 0.5 us, tt
     - 6,137 iterations, 113 s, **less time an iteration**
   * - KLU, abstol 1e-10, vntol 1e-4
     - 0.5 us, tt
     - 5,920 iterations, the same 927 points
   * - KLU, trtol 20
     - 0.5 us, tt
     - 5,919 iterations, 725 points
   * - KLU, reltol 1e-2
     - 0.5 us, tt
     - 6,069 iterations, 600 points
   * - KLU, reltol 3e-3
     - tt
     - stopped at 0.17 us, ``xbclk.net1``
   * - KLU, reltol 2e-3, 400 ps ramps
     - 0.5 us, tt
     - 5,552 iterations
   * - KLU, 400 ps ramps
     - 0.5 us, tt
     - 5,819 iterations
   * - KLU, power-down only, 400 ps ramps
     - 0.5 us, tt
     - 2,966 iterations, against 3,100 at 100 ps
   * - KLU, sine clock through buf_1 and buf_4
     - tt
     - stopped at 6.4 ns, ``rst_n``
   * - as above, no KLU
     - tt
     - stopped at 6.4 ns, ``rst_n``
   * - gear, KLU, sine clock
     - tt
     - stopped at 99 ns, ``clk``
   * - KLU, 1 ns ramps through buf_1 and buf_4
     - tt
     - stopped at 104 ns, ``xbrst.net1``
   * - gear, KLU, 1 ns ramps
     - tt
     - stopped at 276 ns, ``pd``
   * - KLU, 1 ns ramps, cshunt 1e-16
     - tt
     - stopped at 0.49 us, ``clk``
   * - KLU, sine clock, cshunt 1e-16
     - tt
     - stopped at 83 ns, ``clk``
   * - KLU, 1 ns ramps, buf_2 and 10 fF on every sequencer input
     - tt
     - stopped at 0.31 us, ``rst_n``
   * - KLU, sine clock, the same loads
     - tt
     - stopped at 86 ns, ``xseq.xcore.2``
   * - **KLU, 400 ps ramps, whole bench**
     - 3.4 us, tt and ff_hot
     - **stopped** at 1.45 us (tt) and 0.96 us (ff_hot), ``xbrst.net1``
   * - as above, xmu 0.4
     - tt and ff_hot
     - stopped at 1.23 and 1.07 us
   * - 400 ps ramps, no KLU
     - tt
     - stopped at 2.10 us, ``xbclk.net1``
   * - 100 ps ramps, no KLU
     - 3.4 us, tt and ff_hot
     - finished: 773 s and 35,300 iterations (tt), 683 s and 33,476 iterations (ff_hot)
   * - **100 ps ramps, KLU (the bench)**
     - 3.4 us, tt
     - **finished**: 530 s, 35,331 iterations

The 100 ps ramps are kept even though slower ones would save about 5% of
the iterations, because every run with slower ramps or a sine clock
stopped. Each source corner is a breakpoint after which ngspice restarts the
step at about 10 ps and doubles it, so an idle cycle at 32 MHz takes about
38 time points and 190 iterations, and a cycle of the precharge about 57
points and 360 iterations. The wake-up from the fall of ``pd`` to READY is
about 88 clocked cycles and is most of the run, which is why the bench
cannot reach 5 core-minutes at this clock without giving up the
transistor-level wake-up.

Windows
-------

The bench takes power-down first. Reset is released with ``pd`` high from
the operating point, which is the settled power-down state, and the average
runs over cycles 4 to 12 (135 to 385 ns) with ``clk`` running and held off
the gate latch. In 4-cycle windows at ff_hot it read 1673, 1673 and 1668 nA.
A power-down reached through DOWN is not settled within a run of this
length: in the earlier timeline at tt the VDD33 current fell from 36.5 to
29.4 nA over the first microsecond after DOWN while the reset start gives
7.2 nA. ``pd`` then falls at 0.4 us, READY rises at about 3.1 us, and TX is
averaged over cycles 100 to 108 (3.135 to 3.385 us) with READY high and the
gated clock stopped. In the earlier timeline the TX average in successive
4-cycle windows after READY read 13.40, 13.26, 13.20 and then settled to
13.14 uA after 1 us, so the first 8 cycles read about 1% high.

The power-down average at tt moved from 31 to 38 nA for the sequencer's
share when the clock ramps went from 100 to 400 ps, with no change to the
circuit. The clock edges couple a few femtocoulombs a cycle into VDD12, and
a first-order step after each breakpoint integrates that charge slightly
differently from the trapezoidal average of the current samples, so the
power-down figure carries an uncertainty of a few nanoamperes.

Stopping after the power-down window
------------------------------------

The limits judge ``active_ua`` at tt only and ``pd_na`` at ff_hot only, and
the power-down window ends at 0.385 us, before the wake-up that takes nearly
all of the run. The bench is therefore a command bench
(``python -m wanswitch.current``) that reads the rows of
signoff/wanswitch.limits.toml which name a ``current`` figure and, at a
corner where only ``pd_na`` is judged, stops the same deck at 0.4 us and
prints no TX figure. At a corner that no row names it runs to TX and prints
both. ``signoff sim signoff/wanswitch.toml current --out DIR -j 2`` on
commit 4252d99 gave the same figures as the deck that always ran to TX
(13.32 uA at tt; 1661 nA at ff_hot, of which 1632 nA is the sequencer), with
74 s for the ff_hot run against 14.5 minutes for tt on a loaded machine.
