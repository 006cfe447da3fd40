wanswitch model: TX mode, a 2.441 GHz tone into TX stepped below the clamping onset, core and ant_l alone
* one run of the model command bench (python -m wanswitch.modelbench), which fills in the marked fields
.include $header
.include $netlist

.param ftone=2.441g

vvb vb 0 $vb
vg_tx_se g_tx_se 0 $vdd
vg_tx_sh g_tx_sh 0 0
vg_rx_se g_rx_se 0 0
vg_rx_sh g_rx_sh 0 $vdd

xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb 0 sw_core
xind ant 0 ant_l

* open-circuit peak of the 50 ohm source
venv env 0 pwl($envelope)
bpa pa 0 v = v(env) * sin(2 * pi * ftone * time)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.save v(env) v(ant) v(ant_n) v(xcore.tx_n) v(xcore.tx_se_mid)

.control
set num_threads=1
tran $step $stop 0 $step
write tone.raw
.endc
.end
