wanswitch two-tone: TX mode, two tones near 2.441 GHz into TX at stepped levels, core and ant_l alone
* one run of python -m wanswitch.twotone (make twotone), which fills in the marked fields
.include $header
.include $netlist

.param flow=$low ftop=$high

vvb vb 0 $vb
vg_tx_se g_tx_se 0 $vdd
vg_tx_sh g_tx_sh 0 0
vg_rx_se g_rx_se 0 0
vg_rx_sh g_rx_sh 0 $vdd

xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb 0 sw_core
xind ant 0 ant_l

* open-circuit peak of each tone of the 50 ohm source
venv env 0 pwl($envelope)
bpa pa 0 v = v(env) * (sin(2 * pi * flow * time) + sin(2 * pi * ftop * time))
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.save v(env) v(ant) v(ant_n) v(xcore.tx_n) v(xcore.tx_se_mid)

.control
set num_threads=1
tran $step $stop 0 $step
write twotone.raw
.endc
.end
