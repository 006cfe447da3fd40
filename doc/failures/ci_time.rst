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
