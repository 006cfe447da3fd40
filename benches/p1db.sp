wanswitch p1db: TX mode, 2.441 GHz tone into TX stepped from 0 to +16 dBm available power
.include ../build/netlist/wanswitch_analog.spice

.param vdd=3.3 vdd12=1.2
.param ftone=2.441g

vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}

* mode: TX, bias on, precharge off
vtx_on tx_src 0 {vdd12}
vrx_on rx_src 0 0
vbias_en en_src 0 {vdd12}
vpre pre_src 0 0
xbuf_tx tx_on tx_src vdd12 0 sg13g2_buf_1
xbuf_rx rx_on rx_src vdd12 0 sg13g2_buf_1
xbuf_en bias_en en_src vdd12 0 sg13g2_buf_1
xbuf_pre pre pre_src vdd12 0 sg13g2_buf_1

xana ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 0 wanswitch_analog
xbuf_ready ready_q ready vdd12 0 sg13g2_buf_1

* open-circuit peak sqrt(8 * 50 ohm * P) for P from 0 to +16 dBm in 1 dB steps of 8 ns
venv env 0 pwl(
+ 0 0 2n 0.632456 9.5n 0.632456 10n 0.709627
+ 17.5n 0.709627 18n 0.796214 25.5n 0.796214 26n 0.893367
+ 33.5n 0.893367 34n 1.002374 41.5n 1.002374 42n 1.124683
+ 49.5n 1.124683 50n 1.261915 57.5n 1.261915 58n 1.415892
+ 65.5n 1.415892 66n 1.588656 73.5n 1.588656 74n 1.782502
+ 81.5n 1.782502 82n 2.000000 89.5n 2.000000 90n 2.244037
+ 97.5n 2.244037 98n 2.517851 105.5n 2.517851 106n 2.825075
+ 113.5n 2.825075 114n 3.169786 121.5n 3.169786 122n 3.556559
+ 129.5n 3.556559 130n 3.990525 137.5n 3.990525)
bpa pa 0 v = v(env) * sin(2 * pi * ftone * time)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.save v(env) v(tx) v(ant)

.control
set num_threads=1
tran 5p 137.5n 0 5p
write p1db.raw v(env) v(tx) v(ant)
.endc
.end
