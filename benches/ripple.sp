wanswitch ripple: TX mode, 0 dBm carrier at 2.441 GHz, 20 mV peak at 10 MHz on each supply in turn
.include ../build/netlist/wanswitch_analog.spice

.param vdd=3.3 vdd12=1.2
.param fcarrier=2.441g fripple=10meg
.param ripple33=0 ripple12=0

* coarser than the header: the 50 ps step limit sets the step, and the floor run shows the
* numerical floor. At tt, gear at a 25 ps step and trap at 50 ps give sidebands within 0.15 dB
* on VDD33 and floors of -118 and -112 dBc; trap at 50 ps takes about half the iterations. The
* fit of the third harmonic needs a step under 55 ps
.option reltol=1e-3 method=trap

vdd33 vdd33 0 dc {vdd} sin({vdd} {ripple33} {fripple})
vdd12 vdd12 0 dc {vdd12} sin({vdd12} {ripple12} {fripple})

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

* 0 dBm available: 0.632 V open-circuit peak behind 50 ohm
vpa pa 0 dc 0 sin(0 0.632456 {fcarrier})
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.save v(ant)

* the floor run first, then VDD33 and VDD12 in turn
.control
set num_threads=1
tran 50p 150n 0 50p
write ripple_floor.raw v(ant)
alterparam ripple33=20m
reset
tran 50p 150n 0 50p
write ripple_vdd33.raw v(ant)
alterparam ripple33=0
alterparam ripple12=20m
reset
tran 50p 150n 0 50p
write ripple_vdd12.raw v(ant)
.endc
.end
