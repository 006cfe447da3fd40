Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand. A second reading of the plan added cases S1 to S3. Every finding below changed the plan, and no limit of the specification was eased. The last column gives the status of the current circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The v90 tap sagged with the filter's charging current, so ready tripped at 71% of final vb with a 2 us filter, and vb also charges about 100 pF of DC blocks and shunt returns through the feeds, which pushed wake-up to 21 to 44 us.
     - serious
     - Counted 2 us precharge through a low-impedance string of the same rppd unit and ratio. The detector decides only after the precharge, when the main string carries no charging current.
     - detector bench (threshold_pct, 20 seeds), system bench (wake_us at every corner, and an error when vb is under 90% of final as READY rises)
     - met on the schematic: threshold 85.5 to 88.8%, wake-up at most 2.60 us, no early READY
   * - R2
     - The sequencer could not leave WAKE on PD, had no exit from its timeout, and latched a single early comparator sample, so a +12 dBm tone could meet a switch with vb near 0.3 V.
     - serious
     - PD leaves PRECHARGE and WAKE straight to OFF. FAIL is left by PD or RST_N. ready_in is ignored in PRECHARGE and qualified by 4 consecutive samples. The detector output is held low until its own reference is up.
     - directed sequencer test (PD in PRECHARGE and WAKE, ready never coming, a one-cycle ready glitch, MODE toggling in WAKE and BREAK, reset in every state)
     - met: the directed test passes (make rtl-test)
   * - R3
     - READY rose in the first cycle of ON, about 230 ns before insertion loss was within 0.2 dB of final at ss_cold.
     - moderate
     - READY rises 16 cycles after entry to ON and falls at once when MODE differs from the applied mode or PD is high.
     - system bench (the first burst after READY must be within 0.2 dB of final)
     - met on the schematic at every corner
   * - R4
     - With VDD33 up and VDD12 at 0 V the cross-coupled level shifters power up by mismatch, so both series stacks or the bias could come up on.
     - moderate
     - vdd12ok holds every level shifter in its safe state until VDD12 passes about 0.7 V.
     - system bench (both ramp orders, throws and bias checked before RST_N is released)
     - met on the schematic at every corner, both ramp orders
   * - R5
     - Without a resonating element no series width from 200 to 600 um met both insertion loss and antenna S11 at ss_hot.
     - serious
     - ant_l, a shunt inductor of about 6.5 nH at the antenna node, resonates the junction capacitance and feeds the node its bias. The kit has no inductor model, so a geometry-scaled lumped model is supplied.
     - sp_tx and sp_rx at every corner, the width sweep and the ant_l sensitivity run in "RF design of the switch core"
     - met on the schematic (1.69 dB and -24.9 dB at worst); the extracted core is open
   * - R6
     - Free-running sequencer flip-flops at 32 MHz drew about 45 uA against the 30 uA row, and the clock gate alone 0.6 uA in power-down.
     - serious
     - Clock blocked in OFF and running in ON only while a change is pending. One shared counter.
     - current bench with the synthesised sequencer as kit cells at transistor level (active_ua at tt, pd_na at ff_hot)
     - open: the current bench has not yet given a figure
   * - R7
     - A 200 ns FFT window at 2.441 GHz is not coherent and leaks past the -80 dBc floor.
     - moderate
     - DC, carrier, harmonics and both sidebands are fitted by least squares over 200 ns. A run without ripple must read below -80 dBc.
     - ripple bench floor run, pytest sideband case at 2.441 GHz
     - met: the floor reads below -138 dBc at every corner
   * - R8
     - A 200 um shunt device has 25 to 40 ohm on, which leaves isolation near 29 dB at tt.
     - moderate
     - Shunt width chosen for isolation in the same sweep as the series width.
     - sp_tx and sp_rx iso_db at every corner
     - met on the schematic: 55.9 dB at worst
   * - S1
     - With vb taken straight from the string's tap, v90 is always 0.9 of vb, so the detector reports ready at any bias level, even with vb at 0.3 V after a failed precharge.
     - serious
     - A series rppd of about three times the tap's Thevenin resistance between the tap and vb. The filter, RF feeds and precharge stay on the vb side. The threshold becomes about 87% of final.
     - detector bench (threshold_pct)
     - met on the schematic: 85.5 to 88.8% over 20 samples
   * - S2
     - MODE and PD reached the state logic and the clock gate unsynchronised. A MODE edge at a clock edge could move the state to BREAK while the counter missed its clear, giving 31 ns of dead time instead of 500 ns.
     - serious
     - Two-flop synchronisers on MODE and PD, and a latch-based clock gate that opens on a raw change and stays open until the synchronised and applied values agree and the counter has finished.
     - directed sequencer test (MODE changing at a clock edge)
     - met: the directed test drives MODE and PD at the clock edge and sees the full 16-cycle BREAK
   * - S3
     - The planned vdd12ok load, an rppd to VDD33, draws VDD33/R in power-down, up to three times the 100 nA limit of the whole macro.
     - moderate
     - Long-channel hv PMOS stack as the load, under 20 nA at ff_hot, counted in the power-down budget.
     - current bench (pd_na at ff_hot), vdd12ok run at ff_hot
     - met in the block deck (17.4 nA at ff_hot); the current bench figure is open
