vdd12ok after a power cycle
===========================

The system bench stopped at the crossing fs_cold (fs, -20 C, VDD33 3.6 V,
VDD12 1.08 V) with "timestep too small" at ``xana.xok.sense``, 0.917 us
into the run. That is the second VDD33 ramp of the bench, which rises first
with VDD12 still at 0 V after both supplies went down together. At
VDD33 = 3.0 V the same run went through, but its post reported the bias
header on during that ramp at 0.851 us. sf_cold passed both.

Two faults of vdd12ok meet in this ramp.

- ``c_track`` (54 fF from ``sense`` to VDD33) pulls ``sense`` below ground
  when both supplies fall while ``sense`` is low, and the junctions hold it
  near -0.8 V. On the next ramp ``sense`` starts 0.5 V below ground and
  lags VDD33. ``sense_b`` carries little more than the junctions and gates
  of its inverters, so the ramp and its inverter's PMOS lift it while the
  NMOS is still below threshold. ``sense_b`` reached 0.69 V, ``safe_b``
  rose to about 1.3 V for about 15 ns while VDD33 passed 1.0 to 1.4 V, and
  the level shifters were released with VDD12 at 0 V. The bench's deck,
  rerun with the nodes of vdd12ok saved, shows the same pulse at tt
  (1.28 V), ss_cold (1.42 V), sf_cold (1.39 V) and fs_cold (1.28 V at
  3.0 V), so it is not a property of one corner. Only at fs_cold at 3.0 V
  did a level shifter keep the wrong state long enough for the post to see
  it. An ideal diode that kept ``sense`` above -0.24 V still let ``safe_b``
  rise to 1.07 V, so a clamp on ``sense`` alone does not mend it.
- The twelve inner nodes of the load stack (0.3/10 um hv PMOS in series)
  have no capacitance of their own. At -20 C the quasi-static charge model
  of the 10 um devices moves them by volts within nanoseconds, for example
  ``stack12`` to -0.92 V at fs_cold while its neighbours sat near 1.0 V,
  even at a 0.5 ns step limit, and the run stopped at ``sense``, the node
  next to ``stack12``. sf_cold showed the same kind of jump (-0.48 V).
  This is the model limit that ruled out 100 um devices in
  ``vdd12ok_long_channel_load.rst``, reached here at 10 um in the cold.

Fix: ``c_hold``, a 54 fF cap_cmim from ``sense_b`` to VSS, holds ``sense_b``
low while VDD33 ramps, and each inner node of the stack carries a 2/1 um hv
PMOS as a capacitor to VDD33 (about 9 fF inverted). The first try put 10 fF
cap_cmim units on the stack nodes. Their internal nodes behind the 55 mohm
series resistor of the kit's subcircuit stopped the operating point of the
sp benches at tt (gmin and source stepping failed), while the same 10 fF as
plain capacitors did not, so MOS capacitors were used. Each half was also
tried alone, as plain capacitors, at fs_cold at 3.6 V. The stack capacitors
ran through but left the ``safe_b`` pulse, and ``c_hold`` removed the pulse
but left the stack nodes jumping by 0.3 V. With both, ``safe_b`` peaks at
0.25 to 0.32 V in that ramp at the same four corners, the stack nodes move
smoothly, and the system bench runs with no error at every skewed crossing.

Runs:

- ``signoff sim crossings/crossings.toml system --corner fs_cold --out DIR``
  before and after the fix. Its deck was rerun by ngspice with the nodes of
  vdd12ok saved, at the bench's step and at a 0.5 ns step limit, with the
  kit's tt, ss, sf and fs sections.
- ``signoff sim signoff/wanswitch.toml system --corner tt --out DIR`` before
  and after, with the same figures (no error, wake-up 2.504 us, TX loss
  1.158 dB and RX loss 1.185 dB at 3.3 V, and the same at 3.0 and 3.6 V).
- ``signoff sim signoff/wanswitch.toml sp_tx sp_rx --corner tt --out DIR``:
  1.162 dB, 44.60 dB and -17.59 dB, as before the fix.
- ``benches/vdd12ok.sp`` at ff_hot: 18.6 nA, as before.
- ``make crossings``, whose figures are in ``doc/crossings.rst``.
