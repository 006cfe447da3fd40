# wanswitch

wanswitch is the single-pole double-throw transmit/receive antenna switch of a 2.4 GHz wearable radio on IHP SG13G2, delivered as a hard macro with power-down and a defined wake-up. The antenna port (ANT) is connected either to the power amplifier throw (TX) or to the LNA throw (RX). Every RF port is 50 ohm and DC-blocked inside the macro.

The switch is built from sg13_hv_nmos stacks on the grounded substrate. No negative supply is needed: the RF nodes are biased at VDD33/3, and the gates swing 0 to 3.3 V through large rhigh resistors so that each gate floats at RF. A shunt inductor at the antenna node (ant_l) resonates the junction capacitance of the wide devices and feeds the node its bias. A SystemVerilog sequencer holds both throws off until a ready detector reports that the bias has settled, then applies the requested mode.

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

Every figure below comes from `bash .ci/run` in a fresh clone of commit 22d7c48 (its `signoff run signoff/wanswitch.toml`), with the schematic netlists and estimated wire loads (no layout is extracted yet). The RF rows ran the .sp, P1dB and ripple benches at all four corners, the system bench ran at every corner with VDD33 at 3.0 and 3.6 V, and the detector threshold ran 20 fixed-seed mismatch samples at tt.

| figure | limit | worst | corner | view |
|---|---|---|---|---|
| insertion loss TX to ANT, worst in band | 1.8 dB max | 1.69 dB | ss_hot | schematic |
| insertion loss ANT to RX, worst in band | 1.8 dB max | 1.69 dB | ss_hot | schematic |
| isolation to the off throw, worst in band | 25 dB min | 55.9 dB | ss_hot | schematic |
| antenna S11, worst in band, both modes | -10 dB max | -24.9 dB | ss_cold | schematic |
| TX input P1dB at 2.441 GHz | +12 dBm min | no 1 dB compression up to +16 dBm, the sweep ceiling (printed as 16) | every corner | schematic |
| ripple sideband, 20 mV at 10 MHz on VDD33 | -60 dBc max | -75.9 dBc | ss_hot | schematic |
| ripple sideband, 20 mV at 10 MHz on VDD12 | -60 dBc max | -139.6 dBc | ss_hot | schematic |
| wake-up to loss within 0.2 dB of final | 20 us max | 2.60 us | ss_hot | schematic |
| whole-circuit function errors | 0 | 0 | every corner, VDD33 3.0 and 3.6 V | schematic |
| detector threshold, 20 mismatch samples | 80 to 97% | 85.5 to 88.8% | tt | schematic |
| detector start-up | 5 us max | 0.46 us | ss_hot, VDD33 3.0 V | schematic |
| total active current | 30 uA max | not measured, see below | tt | schematic |
| power-down current (stretch) | 100 nA max | not measured, see below | ff_hot | schematic |
| model agreement, IIP3 (stretch) | 0.2 dB max, +25 dBm min | not built | | model |

The current bench, which runs the synthesised sequencer as kit cells at transistor level, stopped with "timestep too small" on the clock path in that run (2.9 us at tt, 1.1 us at ff_hot), so neither current was measured. The settings tried and where each stopped are in the design-failure note "Current bench run time and convergence". The open items, with their reasons, are listed in signoff/pending.

## Set-up

The main job builds everything from source and runs the whole sign-off:

    bash .ci/run

The tests alone, once the build exists:

    make test

`make test` runs the pytest suite of the measurement code and then `signoff run signoff/wanswitch.toml`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make netlist` | exports every xschem cell, one after another, and the top netlist into build/netlist |
| `make build` | netlists, the d_cosim library of the sequencer and its gate-level netlist |
| `make sp CORNER=ss_hot MODE=tx VIEW=sch` | runs the .sp bench and prints insertion loss, isolation and S11 at 2.402, 2.441 and 2.480 GHz, tagged with the view |
| `make p1db MODE=tx CORNER=tt` | steps a 2.441 GHz tone from 0 to +16 dBm in transient and prints the input P1dB |
| `make ripple CORNER=tt` | puts 20 mV peak at 10 MHz on each supply under a 0 dBm carrier and prints the sidebands |
| `make wake CORNER=ss_cold` | releases power-down with a 32 MHz bench clock in the system bench and prints the time until insertion loss is within 0.2 dB of its final value |
| `make detector` | detector threshold over 20 mismatch samples and detector start-up at every corner |
| `make rtl-test` | lints the sequencer and runs its directed test in Icarus |
| `make test` | pytest, then the whole sign-off |

`make layout`, `make extract`, `make model` and `make datasheet` do not exist yet, because the parts behind them are not built.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` | device models, symbols, standard cells and Liberty |
| ngspice 45 with OSDI and XSPICE | every bench, d_cosim for the sequencer |
| xschem | schematics and netlists |
| Verilator and Icarus Verilog | the sequencer in d_cosim and its directed test |
| Yosys | the gate-level sequencer for the current bench |
| Python 3.11 | measurement code, with the pinned packages of requirements.txt (scikit-rf, spicelib, NumPy, SciPy, pytest) |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol per cell, and the top wanswitch_analog |
| models/ | the lumped model of the kit's inductor |
| benches/ | ngspice decks, one per bench, and the sequencer includes |
| rtl/, tb/, synth/ | the sequencer, its directed test and its synthesis script |
| wanswitch/ | measurement code (S-parameters, tone fits, P1dB, settling) and the benches' post-processing |
| tests/ | pytest suite; self-made inputs in tests/cases/ |
| doc/ | design notes, the design review table and the notes on design failures |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
