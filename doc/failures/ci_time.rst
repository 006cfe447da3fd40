CI time over budget
===================

CI must stay under 100 core-minutes, because a later machine may have only
two cores and 120 minutes. Three measured runs of `.ci/run` in a fresh clone
missed it, and the fourth met it:

========== ============== =========== ====== =======================================
commit     cores          core-min    wall   largest benches, core-minutes
========== ============== =========== ====== =======================================
22d7c48    8              123         19 min system 69, ripple 30, current 15 (stopped)
050ad26    8              192         30 min system 73, ripple 44, current 34, p1db 27
cf2ad0e    2 (taskset)    129         66 min system 50, current 27, p1db 19, ripple 15
4252d99    2 (taskset)    64.2        33 min p1db 20, system 15, current 13, ripple 6
18c0d1e    2 (taskset)    67.7        36 min system 17, current 15, p1db 15, ripple 6, flow 3
82f8e9c    2 (taskset)    56.4        30 min p1db 12.5, system 11.3, current 10.8, ripple 4.4
6c28984    2 (taskset)    90.7        48 min not sampled (sign-off's spec check 2467 s of wall time)
ddde13d    2 (taskset)    101.5       54 min p1db 26.4, system 19.6, current 14.6, esd 9.2
d6b3280    2 (taskset)    112.5       60 min p1db 35.2, system 22.4, current 16.6, ripple 9.2 (shared host)
8c72004    2 (taskset)    103.5       55 min p1db 32.5, system 19.6, current 15.3, ripple 8.0
========== ============== =========== ====== =======================================

The second run carried the drawn core, the settled P1dB and a current bench
that converges, and its runs slowed each other by about half on eight
cores. The third cut the ripple runs from 350 to 150 ns (the sidebands read
within 0.05 dB of the longer window at every corner), the start-up run from
14 to 8 us and the detector's step limit to 1 us, and cut the system bench
to twelve bursts with a smooth clock. The system bench gained less than
expected, because the trap method had to go to reltol 2e-3 to pass the
power-down at ss_cold (see "System bench convergence at ss_cold").

What was tried and did not help: a 50 ps ripple step with gear raised the floor to
-73 dBc; a 10 ps step in the p1db bench showed false rectified current from
5 dBm and did not settle; a smooth or sine clock in the current bench
stopped with timestep too small 10 to 45 ns after PD fell, with trap and
with gear, and rshunt 1e12 added 49 nA of shunt current to pd_na at tt.

The cost of the third run sat in two benches whose step count was set by
the 32 MHz clock: the system bench (12 runs of about 12,500 points on the
extracted core) and the current bench (two runs of about 5,800 points with
the gate-level sequencer). The fourth run cut both and the ripple bench:

- System bench: the clock reaches no analog block, so it became a digital
  oscillator on the sequencer's d_cosim input, with an 8 ns step limit
  (29,666 iterations at tt against 65,835), and the bursts went from twelve
  to nine (see "System bench convergence at ss_cold").
- Current bench: the limits judge ``active_ua`` at tt and ``pd_na`` at
  ff_hot only, and the power-down window ends before the wake-up that takes
  nearly all of the run, so the bench became a command that stops after the
  power-down window where only ``pd_na`` is judged (74 s against about 8
  minutes at ff_hot; see "Current bench run time and convergence").
- Ripple bench: trap at a 50 ps step in place of gear at 25 ps, about half
  the iterations, with floors of -110.5 to -122.3 dBc and the VDD33
  sideband within 0.16 dB of gear at every corner (see "RF design").

The figures of the fourth run match the third's within these differences,
and every other bench is unchanged. p1db is now the largest bench; its
method and step were validated once with ``make p1db-validate`` and were not
changed.

The run of commit 18c0d1e added the behavioural model, the logic bench, the
stock flow and two more planted faults, about 7 core-minutes in all.

The run of 6c28984 differs from that of 82f8e9c only in documents and the
datasheet generator, which CI runs only through pytest. It printed the same
figures and verdicts, yet took 90.7 core-minutes against 56.4, on a host
whose processor reports 2.0 GHz. The difference points to the host rather
than the circuit or the benches, and it leaves about 9 core-minutes of the
budget on a host of that speed, so any bench added later has to be paid for
within it.

The run of ddde13d added the stress bench and the p1db sweep past +16 dBm
to +20 dBm, and missed the budget by 1.5 core-minutes. The esd bench was
the cheapest place to pay for it: its transient took the print step of
0.1 ns as its step bound, so about three quarters of each case's points
fell on the decay after 60 ns, where no figure peaks. A bound of 1 ns cut
esd from 9.2 to 2.6 core-minutes with its figures within 5 mV (doc/esd.rst).
The p1db bench then gained about 1.4 core-minutes at ff_hot, where +20 dBm
now settles in eight runs (doc/failures/p1db_levels_above_16.rst).

The run of d6b3280 shared the host with the two 1000 ns ngspice runs of
``make p1db-validate``, pinned to four other cores, for nearly all of its
hour. The system, current, ripple and detector benches, which it did not
change, took 11 to 37% more than in the run of ddde13d (ripple 9.2 against
6.7 core-minutes), so its 112.5 core-minutes measure the shared host, not
the change; it printed the same figures as the run of 8c72004. The run of
8c72004 had the host to itself.

The run of 8c72004 still missed, at 103.5 core-minutes. Against the run of
ddde13d, the esd bench fell by 6.6 core-minutes, but the benches that
neither run changed did not take the same time: system 19.6 against 19.6,
current 15.3 against 14.6, ripple 8.0 against 6.7, detector 4.3 against
3.6, model 2.1 against 1.9. The p1db bench took 32.5 against 26.4, of
which about 1.5 are the extra runs at ff_hot; its ss_cold corner, with the
same twelve runs in both, took 512 against 403 seconds of wall time. The
same work thus varies by up to a fifth between runs on this host, more
than the margin left, so a cut of a few core-minutes does not hold the
budget here. The fresh-clone run of 9edaf7a, with the same work and the
same datasheet figures, took 46.1 core-minutes on two cores of a host whose
processor reports 2.6 GHz.

The largest single cost is the current bench at tt, about 14 core-minutes
for one run: the synthesised sequencer, 2,114 kit transistors, is
clocked through the whole wake-up, about 100 cycles, to reach TX, and
each clock edge costs about 25 time points (the step restarts small at
each breakpoint of the clock's ramps). Starting the sequencer in its TX
state at transistor level, with the bias settled at the operating point,
would leave a few cycles to simulate; the power-down work reworks this
bench, and the cut belongs with it. The row stays in signoff/pending.
