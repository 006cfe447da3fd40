Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand. A second reading of the plan added cases S1 to S3. The first whole circuit was then read again with its benches rerun at single corners, which gave cases L1 to L8. The second landing, with the core drawn, was read the same way and its README commands were tried from a fresh clone, which gave cases N1 to N9, and a reading of the plan that followed gave M1 to M5 (M1 concerns power-down and stands with that work). The third landing, with the antenna node drawn, gave P1 to P3, and the reading of its plan Q1 to Q5 (Q4 and Q5 concern the drawing of the remaining blocks and stand with that work). N3, N4, M2, M3, P1, Q1 and Q2 concern large signals and are answered by the sinking path on ``vb``, the balanced shunt stacks and the stress bench. Every finding below changed the plan, the circuit or the datasheet, and no limit of the specification was eased. The last column gives the status of the current circuit.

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
     - met: threshold within 80 to 97% over 20 samples, wake-up 2.50 us at every corner, no early READY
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
     - met at every corner with the core extracted
   * - R4
     - With VDD33 up and VDD12 at 0 V the cross-coupled level shifters power up by mismatch, so both series stacks or the bias could come up on.
     - moderate
     - vdd12ok holds every level shifter in its safe state until VDD12 passes about 0.7 V.
     - system bench (both ramp orders, throws and bias checked before RST_N is released)
     - met at every corner, both ramp orders
   * - R5
     - Without a resonating element no series width from 200 to 600 um met both insertion loss and antenna S11 at ss_hot.
     - serious
     - ant_l, a shunt inductor of about 6.5 nH at the antenna node, resonates the junction capacitance and feeds the node its bias. The kit has no inductor model, so a geometry-scaled lumped model is supplied.
     - sp_tx and sp_rx at every corner, the width sweep and the ant_l sensitivity run in "RF design of the switch core"
     - met on the extracted core: 1.57 dB and -19.4 dB at worst
   * - R6
     - Free-running sequencer flip-flops at 32 MHz drew about 45 uA against the 30 uA row, and the clock gate alone 0.6 uA in power-down.
     - serious
     - Clock blocked in OFF and running in ON only while a change is pending. One shared counter.
     - current bench with the synthesised sequencer as kit cells at transistor level (active_ua at tt, pd_na at ff_hot)
     - active current met (13.3 uA at tt); power-down 1661 nA at ff_hot, the stretch row missed by the sequencer's leakage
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
     - met on the extracted core: 43.8 dB at worst
   * - S1
     - With vb taken straight from the string's tap, v90 is always 0.9 of vb, so the detector reports ready at any bias level, even with vb at 0.3 V after a failed precharge.
     - serious
     - A series rppd of about three times the tap's Thevenin resistance between the tap and vb. The filter, RF feeds and precharge stay on the vb side. The threshold becomes about 87% of final.
     - detector bench (threshold_pct)
     - met: 85.7 to 89.0% over 20 samples (run of commit cf2ad0e)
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
     - vdd12ok draws 17.7 nA at ff_hot in the current bench; the power-down row is missed by the sequencer's leakage
   * - L1
     - The 600 um series devices were one kit instance of four 150 um fingers. The model scales its body network and gate resistance with the finger count, Magic extracts one device per finger and netgen ignores ng, so the extracted core would have been another device than the schematic.
     - serious
     - Every device is drawn as single 20 um fingers and simulated in exactly that form, with the shared-diffusion areas that Magic reports. The finger width was set by the strap resistance (about 1% of a finger's on-resistance). Series devices 720 um, shunt 80 um, ant_l retuned on the extracted core.
     - finger-width and width sweeps, schematic against extracted sp_tx in "RF design of the switch core"; sp_tx and sp_rx at every corner on the extracted core
     - met: 1.17 dB extracted against 1.13 dB schematic at tt, worst loss 1.57 dB at ss_hot extracted
   * - L2
     - The p1db bench stepped every 8 ns, before the rectified junction current had moved the slow bias nodes, so it overstated the compression point.
     - serious
     - The p1db bench finds the settled state of the slow nodes by iteration from short runs and judges every level near and above the clamping onset in that state. Long direct runs from its answer check that nothing drifts.
     - p1db at every corner; ``make p1db-validate`` at ss_hot, recorded in "Settled P1dB"
     - see "Settled P1dB"
   * - L3
     - On-resistance and off-capacitance alone leave 0.6 to 0.7 dB of the loss unexplained, and cubic fits of clamping give inconsistent intercepts.
     - serious
     - The model carries each node's shunt admittance and fits a3/a1 only below the clamping onset.
     - model bench (il_err_db at every corner), runs with and without the junction term in "Behavioural model"
     - met: the model reads within 0.008 dB of the transistors at 2.441 GHz at every corner; without the junction term it reads 0.21 to 0.27 dB off, high rather than low, because ant_l was tuned against that capacitance
   * - L4
     - A CI run of the first landing took 123 core-minutes, over the 100 core-minutes that a 2-core machine allows within its time limit.
     - serious
     - Each bench was trimmed to what it judges: system-bench bursts only where judged (nine 10 ns bursts on two in-band tones), a digital clock into the sequencer's d_cosim and trap at reltol 2e-3 with an 8 ns step limit; ripple with trap at a 50 ps step and a 100 ns window after 50 ns, checked against 350 and 800 ns runs and against gear at 25 ps; a 160 us detector run at a 1 us step limit; an 8 us start-up run; a converging current bench that stops after the power-down window where only pd_na is judged.
     - fresh-clone run of ``.ci/run`` on two cores, core-minutes of each bench in the README
     - met: 64.2 core-minutes and 33 minutes on two cores in the fresh-clone run of commit 4252d99 (129 at commit cf2ad0e; the runs are in "CI time over budget")
   * - L5
     - The current bench gave no figure: the clock-gate cell drove all 31 flip-flop clock pins, far beyond the Liberty's fanout limit of 8, and the run stopped with timestep too small.
     - serious
     - The synthesis script splits every net of more than 8 pins behind kit buffers and fails the build if one remains.
     - current bench (active_ua at tt, pd_na at ff_hot)
     - met: 13.3 uA at tt
   * - L6
     - In OFF the clock still toggled the clock-gate latch, about 0.6 uA against the 100 nA stretch row.
     - moderate
     - The raw PD, with reset and both PD synchroniser stages, holds the latch's clock input high in OFF, so that a PD fall never makes a partial edge.
     - directed sequencer test (PD falling at ten clock phases, short PD pulses); pd_na at ff_hot with CLK running
     - clock held: the latch is still in OFF. pd_na is 1661 nA at ff_hot, almost all leakage of the sequencer's kit cells, so the stretch row stays missed
   * - L7
     - sw_core's RF nodes carried no wire-load estimate while the core was schematic.
     - moderate
     - The core is drawn, and its capacitance-only extraction replaces the estimates in every bench.
     - sp_tx and sp_rx on the extracted core
     - met: the extraction adds 1.5 pF of wiring, and ant_l was retuned on it
   * - L8
     - det held a 0 V source as an ammeter in the product netlist.
     - moderate
     - Removed. The start-up figure is taken from the voltage across det's reference resistors.
     - startup bench
     - met: 0.26 to 0.46 us, the same as with the ammeter
   * - N1
     - The main figure rested on an undrawn ant_l. Its metal carried 0.42 dB of the 1.57 dB at ss_hot, 1.5 times its modelled resistance used up the whole margin, the lumped model's geometry was not the PCell's (the PCell cannot draw d 190u at three turns of 14u and draws 202.4 um), and its Q came from a formula that reads IHP's measured two-turn octagon at Q 9.3 against 12.9.
     - serious
     - ant_l drawn from the kit's inductor2 PCell by ``layout/ant_l.py`` with a substrate tie at its cold end; an EM solve of the drawn polygons in EMerge, its conductor treatment checked against the measured coil (L within 0.3%, Q 12.9 at 2.4 GHz after the correction), fitted to a passive ladder that both the schematic and the extracted view use. The band was retuned on it within the fill-exclusion limit of the PCell.
     - signoff/ant_l.toml (DRC, LVS, coil_q at every corner, fault_coil); sp_tx, sp_rx and p1db at every corner with the drawn coil; ``make em`` (doc/ant_l_em.rst); "Two-turn antenna coil against the fill-exclusion limit"
     - met: Q 13.2 to 16.4 over the corners, 1.50 dB at ss_hot with the drawn coil (fresh-clone run of 82f8e9c)
   * - N2
     - The antenna pin faced a bare MIM DC block with no ESD path.
     - serious
     - ant_l moved to the pin side of the ANT block with its cold end at VSS, so it is the resonator and the pin's ESD path at once; the cold-end capacitor and its feed are gone, and ant_n keeps its feed from vb.
     - esd bench (2 kV human-body strike of each polarity, supplies unpowered and up) at every corner; sp_tx and sp_rx at every corner
     - printed: at most 8.2 V at the pin and 5.2 V across a MIM, against 15 V; gates 5.8 V for under 1 ns, above the 3.3 V operating rating, for which no pulse rating is given (doc/esd.rst)
   * - N5
     - The system bench stopped with timestep too small at vdd12ok's ``sense`` node during a supply ramp at fs_cold (VDD33 3.6 V), and at 3.0 V it saw the bias header on during that ramp, while the crossings had run only the blocks' own short benches. Both supplies falling together pulled ``sense`` 0.8 V below ground through its tracking capacitor, so on the next VDD33-first ramp ``sense_b`` rose and ``safe_b`` pulsed to about 1.3 V at every corner tried. The inner nodes of the long-channel load stack had no capacitance of their own, and the quasi-static model moved them by volts.
     - serious
     - 54 fF cap_cmim from ``sense_b`` to VSS, and a 2/1 um hv PMOS capacitor on each inner node of the load stack. ``make crossings`` runs the system bench at sf and fs, -20 and 85 C.
     - ``make crossings`` (system bench at sf_cold, sf_hot, fs_cold, fs_hot, VDD33 3.0 and 3.6 V), system bench at tt, ``benches/vdd12ok.sp`` at ff_hot; "vdd12ok after a power cycle"
     - met: no error and 2.50 us wake-up at every skewed corner, the same tt figures as before the fix, 18.6 nA at ff_hot
   * - N6
     - A corner typo destroyed results: ``make sp CORNER=nokit`` (and ripple, wake, p1db) emptied the last good run's folder before the corner was refused, ``make wake CORNER=nokit`` said only "at.vdd takes numbers", a bad MODE or VIEW printed the Python usage line, ``make model`` ignored CORNER, and ``make sp`` without a venv failed on a missing .venv/bin/python.
     - serious
     - The Makefile checks CORNER against the corners of the locked limits and MODE and VIEW against each target's choices while it is read, and names the variable and its allowed values. Every run goes to a new folder that replaces the last good results under build/runs only when the run succeeds. ``make model`` honours CORNER. The venv is a prerequisite of every target that uses it.
     - pytest: tests/test_make.py (each bad input refused before any tool starts, with planted last good results kept; a failed run keeps them; model with and without CORNER; venv built first) and tests/test_rundir.py
     - met: the cases pass
   * - N9
     - The sp benches printed no port match of the throws, although S22 at TX was -13.4 dB at ss_hot. The core's extraction held 21 floating nets of about 2 fF each, not identified.
     - moderate
     - sp_tx and sp_rx print ``s22_db``, the worst in-band match of the throw in use, beside the judged figures, and ``make datasheet`` shows it per corner. The 21 nets are the poly bodies of the core's 21 rhigh resistors, which Magic extracts as nodes of their own, and the kit's rhigh model already carries their capacitance, so they stay and are described in "Drawn switch core".
     - pytest on the S22 measurement (known answer, the throw in use against the other port and the antenna, a garbled raw file) and the datasheet table; sp_tx and sp_rx at every corner; ``signoff run signoff/sw_core.toml``
     - S22 -12.1 dB worst (ss_hot) on the extracted core and drawn coil, no limit; sw_core still SIGNOFF PASS
   * - M4
     - A diode string on the pin cannot pass the negative half-cycle: every ESD diode of the kit at the pin is a junction to the substrate and clamps near -0.6 V (about +5.6 dBm in 50 ohm).
     - serious
     - No diode at the pin. The coil to VSS is the ESD path, and the datasheet says that ANT is DC-grounded through the macro and that its pad must carry no diode clamps.
     - esd bench; datasheet ESD section
     - met: the macro holds no diode at ANT
   * - M5
     - An EM fit over the band at room temperature would drop the metal's temperature coefficient (about 23% more resistance at 85 C), say nothing of DC, the HBM pulse or the harmonics, may be non-passive outside its band, and as inline R, L and C would not match the schematic's inductor device.
     - serious
     - A series R-L ladder fitted from DC (the metal's own resistance) to 8 GHz, tc1 on every resistor, oxide and substrate branches, passive at every frequency, as the subcircuit inductor2 that the schematic's device and the extracted view both instantiate; its first lines hold the PCell parameters that it was solved for.
     - coil bench (coil_q at every corner); tests/test_ant_l_em.py (drawn PCell parameters against the subcircuit's, passivity, L and Q as fitted, temperature)
     - met
   * - N3
     - Compression is junction rectification into ``vb``, a 306 kohm node with a 30 us time constant. Settled at +16 dBm the loss was 2.255 dB against 1.823 dB stepped, so a burst near that level drooped by about 0.43 dB over its first 100 us, and the printed +16 dBm hid a P1dB near +16.7 dBm.
     - serious
     - The sweep goes on past +16 dBm to +20 dBm at most and finds the settled 1 dB point to a quarter dB; the burst-start droop (settled less stepped loss) is printed at +12, +14 and +16 dBm and shown in the datasheet.
     - p1db at every corner (``p1db_dbm``, ``droop_12_db``, ``droop_14_db``, ``droop_16_db``); tests/test_settled.py
     - met: settled P1dB printed +16.5 (ss_hot, 1 dB point +16.72 dBm), +17.75 (ss_cold), +18.5 (tt) and +19.25 dBm (ff_hot); droop at +16 dBm 0.01 to 0.27 dB (fresh-clone run of 8c72004); at ss_hot 1000 ns runs from the settled state moved the loss by -0.011 dB at +16 dBm and -0.033 dB at +17 dBm once settled (``make p1db-validate``, doc/p1db.rst)
   * - N4
     - The two-device stacks did not share the off-state swing: each midpoint carries both devices' junction capacitance to the grounded body, so the upper device of the off TX shunt stack took 86% of the swing at +16 dBm and reached -3.11 V gate to drain against the process's 3.3 V.
     - serious
     - A 6 um square cap_cmim (55 fF) across the upper device of each shunt stack (doc/rf_design.rst); a stress bench of every core device's gate-drain, gate-source and drain-source voltage at +16 dBm into 50 ohm and into a 3:1 mismatch at four phases, with the project's own row on the gate voltage.
     - stress bench at every corner (row ``stress_gate``); ``signoff run signoff/sw_core.toml``; sp_tx and sp_rx at every corner
     - met: the upper TX shunt device takes 49% of its stack's swing at +16 dBm (doc/rf_design.rst); settled worst gate voltage 2.43 to 2.72 V over the corners into 50 ohm, against 3.3 V (fresh-clone run of ddde13d)
   * - M2
     - A stiff ``vb`` sized for the settled 1 uA would have failed, because that current flows only after ``vb`` has risen, and an NMOS follower cannot sink it; the plan then kept ``vb`` passive.
     - serious
     - Superseded by P1: ``vb`` is held by a PMOS sinking path that conducts only above its settled value and sinks whatever is rectified, sized from the 2 to 4 uA measured at +16 dBm.
     - p1db at every corner; startup (``sink_na``)
     - met: 0.29 to 2.68 uA rectified at +16 dBm settled with ``vb`` at 1.08 to 1.24 V; at most 78 nA in the sinking path through precharge and wake (fresh-clone run of ddde13d)
   * - M3
     - Capacitance across the lower device of an off stack makes the split worse (about 92% on the upper device).
     - serious
     - The capacitor is across the upper device. The series stacks are not balanced, because the stress bench holds their gate voltage within 3.3 V into 50 ohm.
     - stress bench; AC split run in doc/rf_design.rst
     - met: shunt stacks balanced; the off RX series stack's upper device reaches -2.31 V gate to drain at ss_hot, settled, within 3.3 V (fresh-clone run of ddde13d)
   * - P1
     - With the coil on the pin the settled bias ran away at ss_hot at +16 dBm (loss climbing from 1.99 to 3.40 dB over six runs), so the settled P1dB lay between +15 and +16 dBm against the plan's +16 dBm target.
     - serious
     - A sinking path on ``vb`` (hv PMOS 80/1 um to VSS, gate from a replica one string unit above the tap); the p1db bench takes each state from an operating point with the injected current in place; a project goal of +16 dBm on the settled P1dB.
     - p1db at every corner and the goal on ``spec.p1db_tx``; the lever runs at ss_hot in doc/p1db.rst; startup at every corner (``sink_na``); detector
     - met: the goal of +16 dBm holds at every corner, with no runaway at or below the printed figure; lever table in doc/p1db.rst (fresh-clone run of ddde13d)
   * - Q1
     - Raising the RF nodes' bias point does not remove the runaway and fails the loss row (about 1.84 dB at 0.48 VDD33, ss_hot).
     - serious
     - Bias point kept at VDD33/3; the lever was not tried.
     - p1db lever table in doc/p1db.rst
     - met: the RF nodes sit at the tap, 0.963 V at ss_hot with the sinking path
   * - Q2
     - Cutting the series string to stiffen ``vb`` drops the detector threshold to about 38%, and a lower-impedance string costs about 20 uA.
     - serious
     - The series string keeps its 20 units; the sinking path stiffens ``vb`` only above its settled value and draws 0.02 to 0.08 uA more from the string.
     - detector (20 samples at tt), lever table in doc/p1db.rst (threshold at ss_hot 87.59% before, 87.75% after)
     - met: 86.3 to 88.7% over 20 samples at tt (fresh-clone run of ddde13d), against 86.3 to 88.8% without the sinking path (fresh-clone run of 82f8e9c)
   * - D1
     - With VDD33 absent at PD release the precharge does nothing, and at the slow corners ready comes after WAKE's 2048 cycles, which ends in FAIL.
     - moderate
     - The datasheet requires both supplies in range before PD falls.
     - datasheet
     - documented
