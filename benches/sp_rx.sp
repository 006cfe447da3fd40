wanswitch sp_rx: S-parameters in RX mode over the band, port 1 ANT, port 2 TX, port 3 RX
.include ../build/netlist/wanswitch_analog.spice

.param vdd=3.3 vdd12=1.2

vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}

* mode: RX mode, bias on, precharge off
vtx_on tx_src 0 0
vrx_on rx_src 0 {vdd12}
vbias_en en_src 0 {vdd12}
vpre pre_src 0 0
xbuf_tx tx_on tx_src vdd12 0 sg13g2_buf_1
xbuf_rx rx_on rx_src vdd12 0 sg13g2_buf_1
xbuf_en bias_en en_src vdd12 0 sg13g2_buf_1
xbuf_pre pre pre_src vdd12 0 sg13g2_buf_1

xana ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 0 wanswitch_analog
xbuf_ready ready_q ready vdd12 0 sg13g2_buf_1

v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 tx 0 dc 0 ac 1 portnum 2 z0 50
v3 rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 36 2.400g 2.4835g
write sp_rx.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* 2.3 to 2.6 GHz for the datasheet's curves; only the band above is judged
sp lin 61 2.3g 2.6g
write sp_rx_wide.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
