Sequencer leakage at ff_hot
===========================

In power-down at ff_hot (85 C, VDD12 1.32 V) the gate-level sequencer draws
1632 nA from VDD12. The analog macro adds 20 nA from VDD33 and 8 nA from
VDD12, so ``pd_na`` is 1661 nA, about 16 times the 100 nA stretch row
(``ipd``). The sequencer's share is leakage of the 2114 lv transistors of
the kit cells, with the clock held off the gate latch and no node toggling.
The kit's typical Liberty gives 31 nA for the same cells at 25 C, as the
sum of their ``cell_leakage_power``. The current bench gives no power-down
figure at tt (see doc/sequencer.rst).

A scratch copy of the bench with a 0 V probe in each block's supplies
(power-down only, ff_hot) split the analog share as follows.

========================= ======= =======
block                     VDD33   VDD12
========================= ======= =======
vdd12ok                   17.7 nA 0.0 nA
lsdrv, four               1.6 nA  3.8 nA
bias (header off)         1.5 nA  0
det (disabled)            0.5 nA  4.6 nA
========================= ======= =======

The architecture's power-down budget (header off, detector off, clock
blocked) has no term for the sequencer's leakage, so the row cannot be met
without a change there, for example a switched VDD12 for the part of the
sequencer that need not stay alive in OFF. No change was made, and the row
stays missed. Run: ``signoff sim signoff/wanswitch.toml current --corner
ff_hot``, schematic.
