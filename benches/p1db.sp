wanswitch p1db and stress: TX mode, 2.441 GHz tone into TX from a given state of the slow bias nodes
* one run of the p1db or stress command bench (python -m wanswitch.settled or wanswitch.stress), which fills in
* the marked fields
.include $header
.include $netlist
.include top.spice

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
xbuf_ready ready_q ready vdd12 0 sg13g2_buf_1

* the core's substrate returns through its own ammeter, which reads the rectified junction current
vground vss 0 0
vbody core_vss vss 0

* open-circuit peak of the 50 ohm source
venv env 0 pwl($envelope)
bpa pa 0 v = v(env) * sin(2 * pi * ftone * time)
rpa pa tx 50
$load
rrx rx 0 50

* dc only: weighs the bias network in the operating points
iinj 0 ant_n 0

$initial

.save v(env) v(ant) v(vb) v(ant_n) v(xcore.tx_n) v(xcore.tx_ret) v(xcore.rx_n) v(xcore.tx_sh_mid) v(xcore.rx_se_mid)
.save v(xcore.tx_se_mid) v(xcore.rx_sh_mid) v(xcore.rx_ret)
.save i(vbody) v(xcore.tx_gse1) v(xcore.tx_gse2) v(xcore.tx_gsh1) v(xcore.tx_gsh2)
.save v(xcore.rx_gse1) v(xcore.rx_gse2) v(xcore.rx_gsh1) v(xcore.rx_gsh2)

.control
set num_threads=1
$analyses
.endc
.end
