# wanswitch

wanswitch is the single-pole double-throw transmit/receive antenna switch of a 2.4 GHz wearable radio on IHP SG13G2, delivered as a hard macro with power-down and a defined wake-up. The antenna port (ANT) is connected either to the power amplifier throw (TX) or to the LNA throw (RX). Every RF port is 50 ohm and DC-blocked inside the macro.

The switch is built from sg13_hv_nmos stacks on the grounded substrate. No negative supply is needed: the RF nodes are biased at VDD33/3, and the gates swing 0 to 3.3 V through large rhigh resistors so that each gate floats at RF. A shunt inductor from the antenna pin to VSS (ant_l), on the pin side of the ANT DC block, resonates the junction capacitance of the wide devices and is the pin's ESD path, so ANT is DC-grounded through the macro and its pad must carry no diode clamps. A SystemVerilog sequencer holds both throws off until a ready detector reports that the bias has settled, then applies the requested mode.

```
                      VDD12           VDD33
                        |               |
 PD, MODE  +--------+  tx_on   +-------+   g_tx_se, g_tx_sh   +---------------------------+
 CLK   --->|  seq   |--------->| lsdrv |--------------------->|          sw_core          |
 RST_N --->|  (SV)  |  rx_on   +-------+   g_rx_se, g_rx_sh   |                           |
 READY <---|        |--------->| lsdrv |--------------------->| TX o-||-+-[se]-+-[se]-+-||-o RX
           |        |  bias_en +-------+   en33, en_b         |         |      |      |    |
           |        |--------->| lsdrv |-----+                |       [sh]   ANT-+   [sh]  |
           |        |  pre     +-------+     |                |         |    -||-L    |    |
           |        |--------->| lsdrv |--+  |                |       Csh     o  ant_l Csh |
           |        |          +-------+  |  |                |                           |
           |        |<--- ready ---+      v  v    vb          |  vb feeds to every node   |
           +--------+          +-------+  +------+----------->|                           |
                               |  det  |<-| bias |            +---------------------------+
                               +-------+  +------+
   vdd12ok senses VDD12 in the VDD33 domain and holds every lsdrv in its safe state
```

## Results

Every figure below comes from `bash .ci/run` in a fresh clone of commit 8c72004, run on two cores (`taskset -c 0,1`) with an empty HOME, with its `signoff run` on all three configurations, `make esd` and `make stress-all`. The switch core is its drawn and extracted layout (capacitance only) and ant_l is the drawn coil, simulated through its EM-derived subcircuit, in every RF bench. The drivers, the bias, the detector and the sequencer stay schematic, which is why signoff's own table tags the rows "schematic". The RF, P1dB and ripple rows ran at all four corners, the system bench at every corner with VDD33 at 3.0 and 3.6 V, and the detector threshold over 20 fixed-seed mismatch samples at tt. signoff/ant_l.toml, signoff/sw_core.toml and signoff/wanswitch.toml all ended SIGNOFF PASS, the goal of +16 dBm on the settled P1dB held, and all five planted faults (fault_coil in ant_l.toml, fault_layout in sw_core.toml, fault_circuit, fault_circuit_model and fault_logic) were caught. The power-down current is a stretch row, which gates nothing, and stays missed.

| figure | limit | worst | corner | view |
|---|---|---|---|---|
| insertion loss TX to ANT, worst in band | 1.8 dB max | 1.52 dB | ss_hot | extracted core, drawn coil |
| insertion loss ANT to RX, worst in band | 1.8 dB max | 1.52 dB | ss_hot | extracted core, drawn coil |
| isolation to the off throw, worst in band, both modes | 25 dB min | 43.9 dB | ss_hot | extracted core, drawn coil |
| antenna S11, worst in band, both modes | -10 dB max | -15.5 dB | ss_cold | extracted core, drawn coil |
| TX input P1dB at 2.441 GHz, settled bias (goal +16 dBm) | +12 dBm min | +16.5 dBm (1 dB point at +16.72 dBm); +17.75 at ss_cold, +18.5 at tt, +19.25 at ff_hot | ss_hot | extracted core, drawn coil |
| burst-start droop at +16 dBm (settled less stepped loss), no limit | | 0.27 dB | ss_hot | extracted core, drawn coil |
| worst gate voltage of a core device, +16 dBm into 50 ohm, settled (own row) | 3.3 V max | 2.72 V | ss_hot | extracted core, drawn coil |
| ripple sideband, 20 mV at 10 MHz on VDD33 | -60 dBc max | -79.1 dBc | ss_hot | extracted core, drawn coil |
| ripple sideband, 20 mV at 10 MHz on VDD12 | -60 dBc max | -115.7 dBc | ss_hot | extracted core, drawn coil |
| wake-up to loss within 0.2 dB of final | 20 us max | 2.50 us | every corner | extracted core, drawn coil |
| whole-circuit function errors | 0 | 0 | every corner, VDD33 3.0 and 3.6 V | extracted core, drawn coil |
| detector threshold, 20 mismatch samples | 80 to 97% | 86.3 to 88.7% | tt | extracted core, drawn coil |
| detector start-up | 5 us max | 0.46 us | ss_hot, VDD33 3.0 V | extracted core, drawn coil |
| total active current | 30 uA max | 13.4 uA | tt | extracted core, drawn coil |
| power-down current (stretch) | 100 nA max | 1661 nA, missed | ff_hot | extracted core, drawn coil |
| quality factor of ant_l at 2.441 GHz (ant_l.toml) | 10 min | 13.2 | ss_hot, ff_hot | drawn coil, EM-derived |
| isolation of the core alone (sw_core.toml) | 25 dB min | 44.7 dB | ss_hot | layout |
| model against transistors, insertion loss at 2.441 GHz | 0.2 dB max | 0.008 dB | ff_hot | model against extracted core and drawn coil |
| two-tone IIP3 of the TX path (stretch) | +25 dBm min | +31.4 dBm | ss_hot | model |
| self-checking sequencer bench, failures | 0 | 0 | tt | RTL |
| outputs unknown after reset, Icarus | 0 | 0 | tt | RTL |
| stock OpenROAD flow, routed DRC and antenna violations | 0 | 0 | slow and fast | routed sequencer |
| setup slack, 5% derate, 32 MHz | 0 ns min | 2.99 ns | slow | routed sequencer |
| hold slack, 5% derate | 0 ns min | 0.12 ns | fast | routed sequencer |

The same run printed these figures, which no row judges: S22 of the throw in use -11.7 dB at worst (ss_hot); at the start of a +16 dBm burst into a 3:1 mismatch at four phases a worst gate voltage of 2.81 to 3.09 V over the corners, within 3.3 V at +16 dBm at every corner (doc/stress.rst); through precharge and wake at most 78 nA in the sinking path on vb (ff_hot, the startup bench's `sink_na`); and under a 2 kV human-body strike on ANT at most 8.2 V at the pin, 5.2 V across a MIM and 5.8 V from a gate to its source or drain (doc/esd.rst). The power-down current is almost all leakage of the sequencer's kit cells on VDD12 at 85 C (1632 nA), see doc/failures/seq_leakage_ff_hot.rst. The open items, with their reasons, are in signoff/pending.

### CI time

The fresh-clone run of 8c72004 took 55 minutes on two cores and 103.5 core-minutes (user and system time of the whole `.ci/run`) on a host whose processor reports 2.0 GHz, over the 100 core-minutes that CI allows; this stands in signoff/pending. The same work varied by up to a fifth between runs on this host (the ripple bench took 6.7 core-minutes in the run of ddde13d and 8.0 in this one), and doc/failures/ci_time.rst gives the runs and the cut that is left. The fresh-clone run of 9edaf7a, whose datasheet figures are the same, took 25 minutes and 46.1 core-minutes on two cores of a host whose processor reports 2.6 GHz. Sampled from /proc every 2 s in the run of 8c72004:

| bench | runs | core-minutes |
|---|---|---|
| p1db | 4 | 32.5 |
| system | 12 | 19.6 |
| current | 2 (to TX at tt, power-down only at ff_hot) | 15.3 |
| ripple | 4 | 8.0 |
| detector | 20 | 4.3 |
| stress (`make stress-all`) | 4 | 3.0 |
| startup | 8 | 2.6 |
| esd (`make esd`, four strikes a corner) | 4 | 2.6 |
| model | 4 | 2.1 |
| fault_circuit, fault_circuit_model (sp_tx at four corners each) | 8 | 1.0 |
| sp_tx, sp_rx | 8 | 0.8 |
| sign-off of ant_l and sw_core, with fault_coil and fault_layout | | 1.0 |
| pytest, layout scripts and other sampled processes | | 1.6 |
| flow, build, venv and processes too short to sample | | 9.0 (whole less sampled) |
| whole `.ci/run` | | 103.5 |

## Set-up

The main job builds everything from source and runs the whole sign-off:

    bash .ci/run

The tests alone, once the build exists:

    make test

`make test` runs the pytest suite of the measurement code, then `signoff run` on signoff/ant_l.toml (the drawn antenna inductor on its own), on signoff/sw_core.toml (the drawn core on its own) and on signoff/wanswitch.toml (every row of the specification), and then the esd and stress benches, whose figures no row judges. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make netlist` | exports every xschem cell, one after another, and the top netlist into build/netlist |
| `make layout` | draws the switch core and the antenna inductor with their KLayout scripts into build/gds/, writes the inductor's extracted view build/ant_l_view.spice, and renders doc/sw_core_layout.png and doc/ant_l_layout.png (doc/ant_l.rst) |
| `make extract` | runs `signoff extract` on the drawn core (Magic, capacitance only) into build/extracted/sw_core.spice |
| `make venv` | the Python environment in .venv from requirements.txt; every target that runs Python makes it first |
| `make build` | netlists, layout, the d_cosim library of the sequencer and its gate-level netlist |
| `make sp CORNER=ss_hot MODE=tx VIEW=ext` | runs the .sp bench and prints insertion loss, isolation, S11 and the S22 of the throw in use at 2.402, 2.441 and 2.480 GHz, tagged with the view (`sch` or `ext`) |
| `make p1db MODE=tx CORNER=tt VIEW=ext` | settled TX compression at 2.441 GHz: levels 2 dB apart to +16 dBm and 1 dB apart above it, each in its settled bias state, up to the 1 dB point or +20 dBm; the 1 dB point to a quarter dB and the burst-start droop at +12, +14 and +16 dBm |
| `make p1db-validate` | the settled P1dB at ss_hot against every level iterated and 1000 ns direct runs, outside CI (about 114 core-minutes: 20 for the bench and every level iterated, 94 for the two long runs, two at a time) |
| `make ripple CORNER=tt` | puts 20 mV peak at 10 MHz on each supply under a 0 dBm carrier and prints the sidebands |
| `make stress-all` | the stress bench at every corner into build/stress, which `make test` runs after the esd bench |
| `make stress CORNER=ss_hot` | worst gate-drain, gate-source and drain-source voltage of every core device at the start of a +16 dBm burst into TX, ANT into 50 ohm and into a 3:1 mismatch at four phases, and the level that the worst phase survives; the settled 50 ohm case is printed by the p1db bench (doc/stress.rst) |
| `make wake CORNER=ss_cold` | releases power-down with a 32 MHz bench clock in the system bench and prints the time until insertion loss is within 0.2 dB of its final value, at the corner's VDD33 unless `VDD33=` is given |
| `make detector` | detector threshold over 20 mismatch samples and detector start-up at every corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make rtl-test` | lints the sequencer and runs its directed test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow at slow and fast corners into build/flow, and its slack and violations (doc/flow.rst) |
| `make model` | the behavioural model at every corner, or at `CORNER=` alone when it is given: band sweeps (Touchstone, both modes) and a table in build/model or build/model_CORNER (doc/model.rst) |
| `make sp CORNER=tt MODE=tx VIEW=model` | the model's spot table at 2.402, 2.441 and 2.480 GHz, tagged model |
| `make twotone` | a two-tone transistor run at tt against the model's IIP3, outside CI (about 2 core-minutes) |
| `make datasheet` | doc/datasheet.rst and its plots from the sign-off run in build/signoff/wanswitch, the esd run in build/esd and the stress run in build/stress |
| `make em` | EM solve of the drawn ant_l (build/gds/ant_l.gds) and of IHP's measured reference coil in EMerge, in its own venv under build/em, and the fitted subcircuit models/ant_l_em.spice, outside CI (30 minutes on two cores from an empty build/em, 12.7 GiB at most; doc/ant_l_em.rst) |
| `make esd` | the esd bench at every corner into build/esd: a 2 kV human-body strike of each polarity on ANT, supplies unpowered and up, and the worst pin, MIM and gate voltages (doc/esd.rst) |
| `make test` | pytest, then the whole sign-off of signoff/ant_l.toml, signoff/sw_core.toml and signoff/wanswitch.toml, then `make esd` and `make stress-all` |

CORNER takes the corner names of signoff/wanswitch.limits.toml, and MODE and VIEW the values that each target runs (sp: `tx`, `rx` and `sch`, `ext`, `model`; p1db: `tx` and `sch`, `ext`; ripple and stress: TX mode on the extracted core; wake: both modes on the extracted core). A wrong value stops make before anything is built or run, with a message that names the variable and its allowed values. Each run of sp, p1db, ripple, stress and wake goes to a folder of its own under build/runs (for example build/runs/sp_tx_ss_hot_ext), and make model to build/model or build/model_CORNER. A run replaces the previous results there only when it succeeds, and a failed run is kept beside them with the suffix .failed.

The datasheet (doc/datasheet.rst) is generated by `make datasheet`; the committed one comes from the fresh-clone run of 9edaf7a, written by the generator of that commit, and every figure that it prints is the same as in the run of 8c72004 above. No PDF is built, because the machine has no LaTeX engine.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` | device models, symbols, standard cells and Liberty |
| ngspice 45 with OSDI and XSPICE | every bench, d_cosim for the sequencer |
| xschem | schematics and netlists |
| KLayout | the drawn switch core and antenna inductor, from the kit's PCells |
| EMerge 2.8.9 (PyPI `emerge`, with gmsh) | the EM solve of ant_l behind models/ant_l_em.spice, in build/em/venv and never in CI's venv |
| Magic and netgen | extraction and LVS, through signoff |
| Verilator and Icarus Verilog | the sequencer in d_cosim and its directed test |
| Yosys | the gate-level sequencer for the current bench, with fanout trees within the Liberty's limit |
| OpenROAD flow scripts under `$FLOW_HOME` | the stock flow for the sequencer (platform ihp-sg13g2) |
| Python 3.11 | measurement code, with the pinned packages of requirements.txt (scikit-rf, spicelib, NumPy, SciPy, pytest) |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol per cell, and the top wanswitch_analog |
| layout/ | the KLayout scripts of the switch core and the antenna inductor, the inductor's extracted-view generator and the picture script |
| crossings/ | the configuration of the crossing corners |
| models/ | the EM-derived subcircuit of ant_l |
| em/ | the EM flow of ant_l: polygons from the GDS, the reference coil, the EMerge solve, the fit, and the screening of other coil geometries (em/screen.py) |
| benches/ | ngspice decks, one per bench, and the sequencer includes |
| rtl/, tb/, synth/, flow/ | the sequencer, its testbenches, its synthesis script and its stock-flow configuration |
| wanswitch/ | measurement code (S-parameters, tone fits, P1dB, settling) and the benches' post-processing |
| tests/ | pytest suite; self-made inputs in tests/cases/ |
| doc/ | design notes, the design review table and the notes on design failures |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
