sw_core alone: isolation from ANT to the off throw in both modes, port 1 ANT, port 2 TX, port 3 RX

.param vdd=3.3 tx_mode=1

vdd33 vdd33 0 {vdd}

* gate drives as the lsdrv outputs present them, about 2 kohm from VDD33 or VSS
vg_tx_se drv_tx_se 0 {vdd*tx_mode}
vg_tx_sh drv_tx_sh 0 {vdd*(1-tx_mode)}
vg_rx_se drv_rx_se 0 {vdd*(1-tx_mode)}
vg_rx_sh drv_rx_sh 0 {vdd*tx_mode}
rg_tx_se drv_tx_se g_tx_se 2k
rg_tx_sh drv_tx_sh g_tx_sh 2k
rg_rx_se drv_rx_se g_rx_se 2k
rg_rx_sh drv_rx_sh g_rx_sh 2k

* vb at VDD33/3 from a divider with the bias block's filter capacitance
rb_top vdd33 vb 200k
rb_bottom vb 0 100k
cb vb 0 10p

xdut ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb 0 sw_core

v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 tx 0 dc 0 ac 1 portnum 2 z0 50
v3 rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 36 2.400g 2.4835g
write core_tx.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
alterparam tx_mode=0
reset
sp lin 36 2.400g 2.4835g
write core_rx.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
