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
(0.91 us), so the step limit was 2 ns with that clock. At ss_cold and ff_hot it took
12,455 and 12,934 points against 14,510 and 16,242 with a pulse clock of
1 ns edges. The bursts were cut to the twelve that the post-processing
judges. Every setting that ran gave the same wake figure, 2.50 us.

Digital clock
-------------

The clock reaches no analog block: it enters the sequencer's d_cosim
through an ADC bridge. It is now a digital oscillator (``d_osc``, 32 MHz)
on the d_cosim's clock input, with no analog source or kit buffer, so each
edge is an event that the analysis steps to and nothing in the analog
netlist switches. Runs of the deck at tt with ``ngspice -b`` (iterations,
time points):

============================= ============ ===========
clock, step limit             iterations   points
============================= ============ ===========
smooth analog clock, 2 ns     65,835       12,980
digital, 2 ns                 35,256       10,393
digital, 4 ns                 31,686       8,678
digital, 8 ns                 29,666       7,821
digital, none                 42,707       13,870
============================= ============ ===========

Without a step limit the step restarts small after each event and grows
again, which costs more than a limit. Every run read 2.50 us of wake-up and
the same settled TX and RX loss (1.170 and 1.186 dB) within 0.001 dB. With
the 8 ns limit, ``signoff sim signoff/wanswitch.toml system --corner
ss_cold,ff_hot`` ran all six runs (each corner with VDD33 at its own value,
3.0 and 3.6 V) without a stop, ss_cold's settled TX loss reading 1.107 dB
against 1.106 dB for the smooth clock. The bursts were then cut to nine.
The post-processing judged the burst at the end of the precharge and the
one in the break only as unsettled samples of their windows, and at tt the
next burst of each window is unsettled too (3.1 dB in TX at 3.75 us, 1.78 dB
in RX at 5.5 us, against 1.17 and 1.19 dB settled); the last burst of each
window only entered the final loss, the median of the last two bursts.
