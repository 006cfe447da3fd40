esd: 2 kV human-body strike on ANT, each polarity, supplies unpowered and up in TX mode
* one run of the esd command bench (python -m wanswitch.esd), which fills in the marked fields
.include $header
.include $netlist
.include top.spice

* the charged 100 pF of the body model is a step of the strike voltage behind the uncharged
* capacitor, which keeps the operating point of the powered case; 1.5 uH gives a 2.2 ns rise
vstrike strike 0 pwl(0 0 5n 0 5.1n 1)
bstrike hbm 0 v = v(strike) * polarity * 2000
chbm hbm hbm_c 100p
lhbm hbm_c hbm_l 1.5u
rhbm hbm_l ant 1.5k

.param polarity=1 powered=0
vdd33 vdd33 0 {vdd * powered}
vdd12 vdd12 0 {vdd12 * powered}

* TX mode when powered
vtx_on tx_src 0 {vdd12 * powered}
vrx_on rx_src 0 0
vbias_en en_src 0 {vdd12 * powered}
vpre pre_src 0 0
xbuf_tx tx_on tx_src vdd12 0 sg13g2_buf_1
xbuf_rx rx_on rx_src vdd12 0 sg13g2_buf_1
xbuf_en bias_en en_src vdd12 0 sg13g2_buf_1
xbuf_pre pre pre_src vdd12 0 sg13g2_buf_1

xana ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 0 wanswitch_analog
xbuf_ready ready_q ready vdd12 0 sg13g2_buf_1

* the power amplifier and the LNA stay connected
rtx tx 0 50
rrx rx 0 50

.save v(ant) v(hbm_l) $saves

.control
set num_threads=1
$runs
.endc
.end
