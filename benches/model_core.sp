wanswitch model: switch core and antenna inductor alone, gates and vb held, every RF node held by its own source
* one run of the model command bench (python -m wanswitch.modelbench), which fills in the marked fields
* each ac run drives one node and reads the short-circuit current of every node, a column of the
* nodal admittance; ngspice's sp analysis stalls with ten or more ports, so it is not used here
.include $header
.include $netlist

vvb vb 0 $vb
vg_tx_se g_tx_se 0 $vdd
vg_tx_sh g_tx_sh 0 0
vg_rx_se g_rx_se 0 0
vg_rx_sh g_rx_sh 0 $vdd

xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb 0 sw_core
xind l_port 0 ant_l

$ports

.control
set num_threads=1
$analyses
.endc
.end
