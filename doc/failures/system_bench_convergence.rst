System bench convergence at ss_cold
===================================

With the sequencer's clock held off its gate latch in OFF, the system bench
stopped with "timestep too small" at ss_cold with VDD33 at 3.0 V (both the
corner run and its VDD33 = 3.0 V run), 2 ns after the bias driver turned off at the end of
DOWN (6.98 us), while the other eleven runs passed. The bench used trap at
reltol 3e-3 and a pulse clock with 0.2 ns edges.

The following settings were run from the same deck at ss_cold:

=============================================== ============ ==========================
setting                                         result       TX loss after the wake
=============================================== ============ ==========================
trap, reltol 3e-3, pulse clock                  stopped      n/a
trap, reltol 3e-3, smooth clock                 stopped      n/a
trap, reltol 3e-3, rshunt 1e12                  stopped      n/a
trap, reltol 3e-3, itl4 100                     stopped      n/a
trap, reltol 3e-3, xmu 0.4                      ran          1.686 dB
gear, reltol 3e-3, pulse clock                  ran          1.221 dB
trap, reltol 1e-3, pulse clock                  ran          1.101 dB
trap, reltol 2e-3, smooth clock                 ran          1.106 dB
=============================================== ============ ==========================

xmu and gear damp the tone bursts, so trap at reltol 2e-3 was kept. The
clock became a smooth square wave (the tanh of a sine) because a pulse
source's four breakpoints a cycle cost about 37 steps a cycle. With a step
limit of 10 ns that clock stopped the run in the VDD33-first ramp at ff_hot
(0.91 us), so the step limit is 2 ns. At ss_cold and ff_hot this run took
12,455 and 12,934 points against 14,510 and 16,242 with a pulse clock of
1 ns edges. The bursts were cut to the twelve that the post-processing
judges. Every setting above gave the same wake figure, 2.50 us.
