Current bench run time and convergence
======================================

The current bench runs the whole analog top with the synthesised sequencer
as kit cells at transistor level (203 cells, 2012 PSP transistors) and the
32 MHz clock. It has not yet given a figure. The sequencer alone, with its
counter running in PRECHARGE, took 397 s for 0.6 us (17 cycles) with the
header's gear at reltol=1e-4: 2509 time points, 13562 Newton iterations and
28 ms an iteration. The precharge, the wake-up and 16 cycles of ON take
about 95 clocked cycles before the TX average can start, so the bench needs
about an hour at that setting.

Every faster setting stopped with "timestep too small" on the clock path,
at a random clock edge between 0.13 and 3.8 us:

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
``ngspice -b`` on the same deck with the kit's tt sections. gear at
reltol=1e-4 has not stopped this way in any run so far, but no run of the
whole bench at that setting was let finish. The sequencer alone stops in the same way, so the
analog blocks are not the cause, which is not found yet. The next step is to bring the
sequencer's own node count and clock load down (one clock buffer ahead of
the 31 flip-flops on ``gclk``, a binary state register) and to find the
setting that converges, before the row can be judged.
