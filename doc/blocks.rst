Control and bias blocks
=======================

The level shifters, the VDD12 sensor, the bias divider and the ready
detector sit between the sequencer and the switch core. All of them run from
VDD33 except the input inverter of each level shifter and the output latch of
the detector, which run from VDD12. They are built from kit devices only, and
each device in the schematics carries a short note giving the reason for its
size. Every figure below is from a schematic simulation (transistors with
wire-load estimates) and names the run that gave it. Block decks were run
with ``ngspice -b`` and the kit's corner sections, one thread per run.

Level shifter (lsdrv)
---------------------

An lv inverter on VDD12 makes the complement of ``in``. Two hv NMOS pull down
the nodes of a cross-coupled hv PMOS pair, and an hv inverter on each node
drives ``out`` and ``out_b``. The pull-down that sets ``out`` high has a
series device gated by ``safe_b``, and a parallel device gated by the local
inverse of ``safe_b`` forces the other node low. With ``safe_b`` low the
outputs are therefore ``out`` low and ``out_b`` high, whatever ``in`` and
VDD12 do. There is no static current path.

=========== ========= ==============================================
port        direction function
=========== ========= ==============================================
in          input     VDD12 logic
safe_b      input     VDD33 level, low forces the safe state
out         output    VDD33 level, in phase with ``in``
out_b       output    VDD33 level, complement of ``out``
vdd12       supply    input inverter
vdd33       supply    shifter and drivers
vss         ground
=========== ========= ==============================================

The input pull-downs are 4 um wide so that a 1.08 V gate beats the
0.5/1 um latch PMOS at ss_cold. The drivers (4 um PMOS, 2 um NMOS) have a
few kilohms of output resistance, far below the 50 kohm gate feeds they
drive.

.. list-table:: lsdrv, block deck with 30 fF, 50 kohm and 1 pF on each output, input through a kit buffer
   :header-rows: 1

   * - Condition
     - Rise delay of ``out``
     - Fall delay of ``out``
     - VDD33 current, two drivers idle
   * - ss_cold, VDD33 3.6 V, VDD12 1.08 V
     - 1.8 ns
     - 2.5 ns
     - 0.08 pA
   * - ff_hot, VDD33 3.0 V, VDD12 1.32 V
     - 0.9 ns
     - 2.0 ns
     - 0.43 nA
   * - tt
     - 1.1 ns
     - 2.0 ns
     - 4 pA

In the same runs a driver with ``in`` high and ``safe_b`` pulled low went to
``out`` at 0 V and ``out_b`` at VDD33.

VDD12 sensor (vdd12ok)
----------------------

An hv NMOS (0.3/4 um) with its gate on VDD12 pulls the node ``sense`` down
against a load of thirteen 0.3/10 um hv PMOS in series. The top device of the
load is diode-connected and the other twelve are gated by VDD12. With VDD12
absent the load is fully on and holds ``sense`` at VDD33. Once VDD12 is up
the gated devices are weak and the diode cuts the current further. Three hv
inverters turn ``sense`` into ``safe_b``, so ``safe_b`` stays low until VDD12
has passed about 0.7 V. A 54 fF cap_cmim from ``sense`` to VDD33 makes
``sense`` follow a fast VDD33 ramp while VDD12 is still at 0 V. That
capacitor also pulls ``sense`` below ground when both supplies fall, so
``sense`` can start a later ramp 0.5 V low. A second 54 fF cap_cmim, from
``sense_b`` to VSS, therefore holds ``sense_b`` low through the ramp, and
``safe_b`` with it. Devices longer than 10 um are avoided because the
quasi-static model fails on them during supply ramps, and each inner node
of the load stack carries a 2/1 um hv PMOS as a capacitor to VDD33 (about
9 fF), because without a capacitance of its own such a node still jumps by
volts at -20 C (``doc/failures/vdd12ok_ramp_after_power_cycle.rst``).

.. list-table:: vdd12ok, block deck: VDD33 ramped in 1 us, then VDD12 ramped over 100 us and back; 100 fF on ``safe_b``
   :header-rows: 1

   * - Corner
     - VDD12 at which ``safe_b`` rises
     - VDD12 at which it falls
     - VDD33 current, both supplies up
     - Peak of ``safe_b`` during the VDD33 ramp
   * - ff_hot (3.6 V, 1.32 V)
     - 0.61 V
     - 0.50 V
     - 17.4 nA
     - 12 mV
   * - tt
     - 0.68 V
     - 0.55 V
     - 7.2 nA
     - 15 mV
   * - ss_cold (3.0 V, 1.08 V)
     - 0.74 V
     - 0.54 V
     - 1.3 nA
     - 17 mV

With VDD12 ramped first and VDD33 after it, ``safe_b`` followed VDD33 to its
full level. The load current at ff_hot stays under the 20 nA set for it in
the power-down budget. ss_hot was not run on this deck. The table was taken
before ``c_hold`` and the stack capacitors were added, which carry no DC
current. ``benches/vdd12ok.sp`` on the present circuit reads 18.6 nA at
ff_hot, and its figures at the crossings are in ``doc/crossings.rst``.

Bias (bias)
-----------

The main string is 30 rppd units of 0.5/20 um (about 10.4 kohm each) from an
hv PMOS header to VSS. The tap is 10 units above VSS, at VDD33/3, and ``v90``
is 9 units above VSS, so ``v90`` is 0.9 of the tap and is not filtered. A
series resistor of 20 units, three times the Thevenin resistance of the tap,
connects the tap to ``vb``, which carries two 60 x 60 um cap_cmim filters
(about 11 pF) and the switch core's feeds. While ``vb`` charges, the current
in the series resistor pulls the tap down, so ``v90`` is only reached at
about 0.9x/(x + 0.1) = 87% of final ``vb`` for x = 3. This keeps the detector
from reporting ready at a low bias level.

The precharge string uses the same unit and ratio: six rows of two units
over six single units, Thevenin 1.2 kohm. Its header (60 um) is 60 times the
main header (1 um), so both strings lose the same share of VDD33. An hv NMOS
switch (40 um), driven from a local inverter of ``pre_b``, connects its tap
to ``vb``. With ``en_b`` and ``pre_b`` high both strings are off and ``vb``
discharges to 0 V through the series resistor and the lower part of the main
string.

A sinking path holds ``vb`` against the current that the switch's junctions
rectify at large signal (see doc/p1db.rst). ``m_sink`` (hv PMOS, 80/1 um)
runs from ``vb`` to VSS with its well on ``vb``, and its gate ``gsink`` is
set by a diode-connected replica ``m_sink_ref`` (20/1 um, well on its
source) from ``s19``, one string unit above the tap, with about 65 nA drawn
through twelve rhigh units of 0.5/200 um. The replica tracks the PMOS
threshold over the corners, so ``m_sink`` carries four times the replica's
current when ``vb`` is one unit (VDD33/30, about 0.1 V) above the tap and
about a tenth of it at the tap. Held at the tap it draws 10 to 45 nA,
which lowers the settled ``vb`` by 2 to 10 mV through the series string,
and the replica's current lowers the tap by 4 to 13 mV. ``v90`` moves with
the tap, so the detector's ratio is kept. The precharge string drives
``vb`` to VDD33/3 through 1.2 kohm, against which the sink's current is
negligible.

A block deck (the bias block alone, current forced into ``vb``, scratch
deck outside the repository, schematic of commit 319c764) gave:

.. list-table:: ``vb`` with current forced into it
   :header-rows: 1

   * - Corner
     - ``vb``, no current
     - lowered by the sink path
     - ``vb`` at 1 uA
     - ``vb`` at 4 uA
     - without the sink path at 4 uA
   * - tt
     - 1.072 V
     - 11 mV
     - 1.230 V
     - 1.339 V
     - 2.183 V
   * - ss_hot
     - 0.963 V
     - 16 mV
     - 1.131 V
     - 1.258 V
     - 2.201 V
   * - ss_cold
     - 0.977 V
     - 6 mV
     - 1.147 V
     - 1.243 V
     - 2.184 V
   * - ff_hot
     - 1.159 V
     - 23 mV
     - 1.300 V
     - 1.422 V
     - 2.184 V

The lowering counts both the replica's draw on the string and the sink's
own current at the tap. The bias block's VDD33 current rises by 0.02 to
0.08 uA. In the startup bench, which enables the bias with the precharge
and ends it 2 us later, the sink path carried at most 6 nA at ss_cold and
78 nA at ff_hot from the enable to 8 us (``sink_na``, one run at each
corner, commit 319c764).

=========== ========= ==============================================
port        direction function
=========== ========= ==============================================
en_b        input     VDD33 level, low enables the main string
pre_b       input     VDD33 level, low connects the precharge string
vb          inout     filtered bias to the switch core and the detector, held by the sinking path above its settled value
v90         output    0.9 of the tap, to the detector
vdd33       supply
vss         ground
=========== ========= ==============================================

A block deck at tt with ``vb`` loaded by 110 pF behind five 20 kohm feeds
gave 10.5 uA from VDD33 at 3.3 V, ``v90``/``vb`` = 0.9000 when settled, and
14 pA with both strings off.

The precharge was checked on the whole analog top with the real switch core
and inductor model. Bias and precharge were enabled together, the precharge
ended 2 us later, and the run went on to 250 us. The error is taken against
the settled tap.

.. list-table:: precharge on ``wanswitch_analog``, errors at the end of the 2 us precharge
   :header-rows: 1

   * - Corner
     - VDD33 current in precharge
     - ``vb``
     - RF nodes behind the feeds
     - Lowest ``vb`` after precharge
   * - tt
     - 648 uA
     - -0.75%
     - -2.6%
     - not taken
   * - ss_hot
     - 530 uA
     - -1.35%
     - -4.8%
     - 95.6% of final
   * - ss_cold
     - 542 uA
     - -1.74%
     - -7.8%
     - 93.0% of final
   * - ff_hot
     - 773 uA
     - -0.22%
     - -0.46%
     - not taken

``vb`` is within 3% of final at every corner. The RF nodes lag ``vb`` by the
time constant of the switch core's feeds (about 20 kohm into 25 pF, longer
at ss_cold), which the precharge string cannot shorten. When the precharge
ends they take charge back from ``vb``, whose lowest point stays well above
the detector threshold, and ``ready`` stayed high through it.

Ready detector (det)
--------------------

The detector is an open-loop comparator with its own bias. A beta-multiplier
(K = 4, 16 rppd units in the source of the wide device) sets about 0.36 uA at
tt. The voltage on ``ref_s``, the top of the 16 units, is the reference
current times a fixed resistance, and serves as its probe. A pull-up of three 0.3/10 um PMOS (the top one
diode-connected, the others gated by the enable) raises the start-up node
``kick`` until two reference units of NMOS pull it down again, and ``kick`` injects current from ``vbp`` into ``vbn`` while it
is high. The five-transistor stage has a 4/2 um hv PMOS pair with its body on
the tail and an NMOS mirror load. A second stage (NMOS gain device against a
reference-mirror PMOS) drives ``o2`` high when ``inp`` is above ``inn``. Two
hv inverters give sharp complementary edges to a pair of hv NMOS that set a
weak lv PMOS latch on VDD12, and an lv inverter drives ``ready``.

The output is held low three ways. With ``en`` low, ``o2`` is cleared, the
mirrors are off and the tail is clamped to VSS. After ``en`` rises, ``o2``
stays cleared until a release delay has run: one reference unit charges
96 fF (``c_delay``), which is held discharged while ``kick`` is high. The
only pull-up of ``o2`` is the reference mirror, so ``ready`` cannot rise
without reference current. No feedback amplifier loop is closed, so no
stability row applies.

=========== ========= ==============================================
port        direction function
=========== ========= ==============================================
inp         input     ``vb``
inn         input     ``v90``
en          input     VDD33 level, high enables
ready       output    VDD12 level, high when ``inp`` is above ``inn``
vdd33       supply    reference, comparator and level-down drive
vdd12       supply    output latch and buffer
vss         ground
=========== ========= ==============================================

.. list-table:: det, block deck: ``en`` stepped at 2 us, ``inp`` at 0.8 of VDD33/3 ramped to VDD33/3 from 10 to 30 us, ``inn`` at 0.9 of VDD33/3
   :header-rows: 1

   * - Corner, VDD33
     - Reference current
     - VDD33 current, ``ready`` low
     - VDD33 current, disabled
     - Release after enable
   * - tt, 3.3 V
     - 0.36 uA
     - 2.0 uA
     - 2.5 pA
     - not taken
   * - ss_cold, 3.0 V
     - 0.28 uA
     - 1.5 uA
     - 0.04 pA
     - 0.87 us
   * - ff_hot, 3.6 V
     - 0.49 uA
     - 2.7 uA
     - 0.24 nA
     - 0.49 us

In runs of that deck at tt (3.0 and 3.3 V) and at ss_cold, ss_hot and ff_hot
(3.0 and 3.6 V), ``ready`` stayed below 0.2 mV until ``inp`` crossed ``inn``, and rose when ``inp`` was 3 mV
above ``inn`` on the 11 mV/us ramp.

Testbenches
-----------

Both testbenches instantiate ``wanswitch_analog`` and drive ``bias_en``,
``pre``, ``tx_on`` and ``rx_on`` through kit buffers on VDD12, with the RF
ports terminated in 50 ohm. They print their figure as -1 and exit with an
error when a measurement fails.

The detector testbench enables the bias from power-down with the precharge
and both throws off, so ``vb`` charges through the series resistor into the
switch core's real load. ``threshold_pct`` is ``vb`` at the rising edge of
``ready`` as a share of the tap voltage at 160 us, when ``vb`` is within about
0.5% of final and the tap within a third of that. At tt the threshold reads
0.2% higher than with the tap taken at 250 us. A step limit of 1 us reads 87.651% on sample 1 at tt against 87.652% with 200 ns, in 428 points against 1,045.

The start-up testbench ramps both supplies from 0 V in 1 us and raises bias
and precharge together at 2 us, as the sequencer does, and ends the run at 8 us. ``t_us`` runs from
``en33`` crossing half of VDD33 to the last rising crossing of 90% of the
final reference current, taken as 90% of the final voltage on ``ref_s``,
because the enable edge couples a short spike into that node.

.. list-table:: signoff sim signoff/wanswitch.toml detector startup -j 2
   :header-rows: 1

   * - Figure
     - Runs
     - Result
     - Limit
   * - threshold_pct
     - tt, 20 mismatch samples
     - 85.5 to 88.8% (sigma 0.89%), nominal 87.3%
     - 80 to 97%
   * - t_us
     - four corners at VDD33 = 3.0 and 3.6 V
     - 0.26 to 0.46 us (worst ss_hot, 3.0 V)
     - at most 5 us

The threshold sits below the 90% design target because the series resistor
sets it at about 87%. The lowest sample is 85.5%, inside the limit but
outside the target band of 87 to 93%.
