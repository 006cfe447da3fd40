Sequencer place and route
=========================

The sequencer (``seq``, rtl/seq.sv with rtl/seq_clock_gate.sv) is taken
through the stock OpenROAD flow (ORFS, in ``$FLOW_HOME``) on the
ihp-sg13g2 platform, from RTL to a routed and filled layout. The run shows
that the logic closes timing at the slow and fast corners with a 5% derate
and routes without DRC or antenna violations. The layout is not used by any
other bench of the project, which simulates the gate-level netlist of
``make gates`` instead (see `Routed netlist against the simulated netlist`_).

The flow is run by one script::

    .venv/bin/python -m wanswitch.flow

It works in ``$SIGNOFF_DIR`` when that is set and in build/flow otherwise,
clears the flow's logs, objects, reports and results folders there, and
calls ``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>
FLOW_VARIANT=base NUM_CORES=1 finish``, so that all output stays in the run
folder. ``make flow`` runs it into build/flow, and signoff runs it as the
command bench ``flow`` (rows flow_route, flow_setup and flow_hold). It
prints three figures:

================= =============================================================
figure            source
================= =============================================================
route_violations  ``detailedroute__route__drc_errors`` plus
                  ``detailedroute__antenna__violating__nets`` in the route
                  step's metrics (logs/.../5_2_route.json)
setup_slack_ns    least setup slack over every path group, slow and fast
                  corners, from the final reports seq_setup_slow.rpt and
                  seq_setup_fast.rpt
hold_slack_ns     the same for hold, seq_hold_slow.rpt and seq_hold_fast.rpt
================= =============================================================

A failed flow step, a time-out (30 minutes), a missing metric or report, or
a slack line that does not parse prints ``name = failed`` for the figure
concerned and the script exits non-zero. The per-corner slacks and the CPU
time of the flow are printed as plain lines without ``=``. The parsing is
tested in tests/test_flow.py.

Settings
--------

All settings are in flow/config.mk. Those that differ from the platform's
defaults:

======================== ======================================== ========================================
variable                 value                                    reason
======================== ======================================== ========================================
VERILOG_FILES            rtl/seq_clock_gate.sv, rtl/seq.sv        the RTL, read by the flow's Yosys
SYNTH_CANONICALIZE_TCL   flow/clock_gate.tcl                      clock stop and gate onto kit cells
CORNERS                  slow fast                                repair and reports at both corners
SLOW_LIB_FILES           kit sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB_FILES           kit sg13g2_stdcell_fast_1p32V_m40C.lib
LIB_FILES                kit sg13g2_stdcell_typ_1p20V_25C.lib     synthesis as in synth/seq.ys
CORE_UTILIZATION         35 %                                     small die, free routing
CORE_ASPECT_RATIO        1
PLACE_DENSITY            0.60
CTS_CLUSTER_SIZE         8                                        Liberty fanout limit of 8 on the tree
CTS_BUF_DISTANCE         100 um                                   the same limit at the root
HOLD_SLACK_MARGIN        0.1 ns
SETUP_SLACK_MARGIN       0.1 ns
MAKE_TRACKS              flow/make_tracks.tcl                     0.48 um in x, 0.42 um in y, Metal1 to 5
FASTROUTE_TCL            flow/fastroute.tcl                       layer adjustment 0.3
FILL_CELLS               sg13g2_fill_1, sg13g2_fill_2             no decap cells
POST_FINAL_REPORT_TCL    flow/final_report.tcl                    slack per corner, no GUI images
======================== ======================================== ========================================

The platform's own hook for clock gates, ``CLKGATE_MAP_FILE``
(cells_clkgate.v), maps only instances of ``OPENROAD_CLKGATE``, which the
RTL does not use. The project's map synth/clock_gate_map.v is therefore
applied by ``techmap`` in the flow's canonicalize step, as
synth/seq.ys does, so the clock stop and gate are the same two instances
(``clock_gate.stop_gate`` and ``clock_gate.gate`` in the flow) in both
netlists. The
platform lists sg13g2_lgcp_1 as a dont-use cell, which keeps the resizer
from creating one but leaves the instantiated cell in place.

The flow's final report step opens the offscreen GUI to save images, and on
this machine the GUI stops on the clock tree's dummy load (``GUI-0111``,
``clkload0`` has no output net) and never returns, while the flow's make
treats the killed step as done. flow/final_report.tcl therefore writes the
per-corner reports and leaves OpenROAD before the images, and the script
clears the run folder before every run, so that no stale step can pass.

The stock repair after clock tree synthesis is kept. Port delays count from
the clock port and the SDC is the same before and after the tree, so it is
not read again after the tree. With a 31.25 ns period and a clock latency of
about 0.8 ns (slow corner) this leaves a wide margin on every port path.

Constraints
-----------

flow/constraint.sdc holds the constraints, in ns:

============================== ========================================================
item                           value
============================== ========================================================
clock ``clk``                  31.25 ns (32 MHz), on the clk port
clock uncertainty              0.2 ns setup, 0.05 ns hold
input drivers                  sg13g2_buf_4 on every input
output load                    10 fF on every output
output delay                   6.0 ns max, 0.0 ns min, against clk
input delay                    0.0 ns on rst_n, pd, mode and ready_in, against clk
pd, mode, ready_in             ``set_max_delay 10 -ignore_clock_latency``, no hold check
rst_n                          ``set_max_delay 10 -ignore_clock_latency``, no removal check
derate                         0.95 early, 1.05 late, on cells and nets
============================== ========================================================

pd, mode and ready_in change with no relation to clk, and each passes a
two-flop synchroniser. pd and mode also reach the clock gate's enable, the
clock stop and the ``ready`` output combinationally. All their paths are
bounded by a maximum delay of 10 ns, a third of the period, in place of the
clock relation, so that the first synchroniser stage keeps most of a cycle
to resolve. They have no hold check. rst_n is asserted and released with no
relation to clk, so its recovery paths are held to the same bound and it has
no removal check.

Results
-------

The figures below come from ``.venv/bin/python -m wanswitch.flow`` run in
the project's root into build/flow, on one core. ``signoff sim
signoff/wanswitch.toml flow --out /tmp/flow/sim`` gave the same three figures
and met the rows flow_route, flow_setup and flow_hold.

======================= ========== ========== =========================================
figure                  slow       fast       worst path
======================= ========== ========== =========================================
setup slack             2.986 ns   3.596 ns   pd to ready, under the 10 ns bound
setup slack, clk group  23.07 ns   24.25 ns   pd_sync[1] to ready
hold slack              0.376 ns   0.124 ns   ready_sync[1] to streak[0]
======================= ========== ========== =========================================

======================================= =====================================
item                                    value
======================================= =====================================
routed DRC violations                   0 (after 4 router iterations)
antenna violations                      0, no diodes
cells, without fill and tap             247
cell area                               3614 um2
core, die                               9163 um2, 132.61 x 132.61 um
utilisation after placement             39 %
clock skew (slow corner, setup)         0.78 ns with uncertainty
slew, capacitance, fanout violations    0 (fanout at its limit of 8)
CPU time of the whole flow              2.6 to 3.6 core-minutes
======================================= =====================================

The CPU time is the user and system time of the flow's processes, on a
machine shared with other jobs. ``/usr/bin/time -v`` around the script gave
3.6 core-minutes (198.7 s user, 19.4 s system), ``time make flow`` 2.6
core-minutes (139.6 s user, 16.0 s system), and the signoff run 3.2
core-minutes (173.5 s user, 19.6 s system), with the same figures each
time. Global routing (about 40 s) and detailed routing (about 105 s) take
most of it.

Routed netlist against the simulated netlist
--------------------------------------------

The routed netlist (results/.../6_final.v of the run above) is not the one
that the gate-level benches simulate. Those use build/gates/seq_gates.spice,
which synth/seq.ys writes from the same RTL with the same typical Liberty.
The two are synthesised separately, so their combinational mapping differs,
and the flow adds buffers for ports, fanout, hold and the clock tree. The
counts by cell type (synthesis of the flow, 1_2_yosys.v, shown between):

======================= ============== =============== ============
cell                    seq_gates      flow synthesis  routed
======================= ============== =============== ============
sg13g2_dfrbpq_1         31             31              31
sg13g2_lgcp_1           1              1               1
sg13g2_or2_1            3              3               3
sg13g2_buf_1            12             7               20
sg13g2_buf_2            4              0               0
sg13g2_buf_4            0              0               9
sg13g2_dlygate4sd3_1    0              0               3
sg13g2_inv_1            18             13              14
other logic             152            166             166
total                   221            221             247
======================= ============== =============== ============

The differences, in order of weight:

* Clock tree. In seq_gates the gate (``clock_gate.gate``) drives four
  sg13g2_buf_2 that drive at most 8 flip-flops each (synth/fanout.tcl).
  The routed tree has one sg13g2_buf_4 at the root and eight sg13g2_buf_4
  leaves with four sinks each, one of them a dummy load inverter
  (``clkload0``, output unconnected) that balances its leaf. The clock
  stop and gate are the same two cells on the same nets (clk,
  ``clock_gate.clk_latch``, gclk) in both.
* Port buffers. The flow puts an sg13g2_buf_1 behind each of rst_n, pd,
  mode and ready_in and ahead of each of the five outputs (input1 to
  input4, output5 to output9). seq_gates has none.
* Fanout and hold repair. The flow adds 11 sg13g2_buf_1 for nets above
  fanout 8 (place36 to place46), where seq_gates has 12 buffers from
  ``insbuf`` and synth/fanout.tcl. Three sg13g2_dlygate4sd3_1 repair hold at
  the fast corner.
* Logic mapping. The flow's Yosys uses its own ABC script with the clock
  period and the platform's dont-use list, so the mix of gates differs
  (for example 21 sg13g2_o21ai_1 against 13, 4 sg13g2_nand3_1 against 16)
  at the same count of 221 before repair.

Both netlists hold the same 31 flip-flops, the same clock stop and gate,
and their Liberty leakage at 25 C (sum of ``cell_leakage_power`` of the
typical Liberty) is 37.4 nW for seq_gates and 42.9 nW for the routed
netlist, 15% more, mostly from the larger clock buffers and the port
buffers. The simulated power-down and active currents are therefore those of
the synthesised netlist and read somewhat low for the routed one. No formal
equivalence check between the two netlists and no simulation of the routed
netlist has been run.

The fresh-clone CI run of commit 18c0d1e on two cores gave the same three figures.
