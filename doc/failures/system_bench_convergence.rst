System bench convergence at ss_cold
===================================

With the sequencer's clock held off its gate latch in OFF, the system bench
stopped with "timestep too small" at ss_cold with VDD33 at 3.0 V (both the
corner run and its VDD33 = 3.0 V run), 2 ns after the bias driver turned off at the end of
DOWN (6.98 us), while the other eleven runs passed. The bench used trap at
reltol 3e-3 and a pulse clock with 0.2 ns edges.

The following settings were run from the same deck at ss_cold:

=============================== ========================= ======== ===================
setting                         clock                     result   TX loss after wake
=============================== ========================= ======== ===================
trap, reltol 3e-3               pulse, 0.2 ns edges       stopped  n/a
trap, reltol 3e-3               smooth                    stopped  n/a
trap, reltol 3e-3, rshunt 1e12  smooth                    stopped  n/a
trap, reltol 3e-3, itl4 100     smooth                    stopped  n/a
trap, reltol 3e-3, xmu 0.4      smooth                    ran      1.686 dB
gear, reltol 3e-3               pulse, 0.2 ns edges       ran      1.221 dB
trap, reltol 1e-3               pulse, 0.2 ns edges       ran      1.101 dB
trap, reltol 2e-3               smooth                    ran      1.106 dB
=============================== ========================= ======== ===================

The smooth clock ran with a 10 ns step limit in these runs.

xmu and gear damp the tone bursts, so trap at reltol 2e-3 was kept. The
clock became a smooth square wave (the tanh of a sine) because a pulse
source's four breakpoints a cycle cost about 37 steps a cycle. With a step
limit of 10 ns that clock stopped the run in the VDD33-first ramp at ff_hot
(0.91 us), so the step limit is 2 ns. At ss_cold and ff_hot this run took
12,455 and 12,934 points against 14,510 and 16,242 with a pulse clock of
1 ns edges. The bursts were cut to the twelve that the post-processing
judges. Every setting that ran gave the same wake figure, 2.50 us.
