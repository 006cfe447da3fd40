wanswitch system bench: both supply ramp orders, wake, TX, RX and power-down with the sequencer in d_cosim
.include ../build/netlist/wanswitch_analog.spice
.include seq_rtl.inc

.param vdd=3.3 vdd12=1.2
.param ftx=2.441g fant=2.400g atone=0.2

* coarser than the header's reltol: the tone bursts set the step, and the fitted loss
* moved by under 0.02 dB against reltol=1e-4
.option reltol=1e-3

* supplies: VDD12 first, both down, then VDD33 first
vdd33 vdd33 0 pwl(0 0 0.5u 0 0.8u {vdd} 1.0u {vdd} 1.3u 0 1.5u 0 1.8u {vdd})
vdd12 vdd12 0 pwl(0 0 0.3u {vdd12} 1.0u {vdd12} 1.3u 0 2.0u 0 2.3u {vdd12})

* control from the radio through kit cells on VDD12
vrst rst_src 0 pwl(0 0 2.5u 0 2.502u {vdd12})
vpd pd_src 0 pwl(0 {vdd12} 3.0u {vdd12} 3.002u 0 9.2u 0 9.202u {vdd12})
vmode mode_src 0 pwl(0 {vdd12} 7.2u {vdd12} 7.202u 0)
vclk clk_src 0 pulse(0 {vdd12} 7.8125n 0.2n 0.2n 15.425n 31.25n)
xbuf_rst rst_n rst_src vdd12 0 sg13g2_buf_1
xbuf_pd pd pd_src vdd12 0 sg13g2_buf_1
xbuf_mode mode mode_src vdd12 0 sg13g2_buf_1
xbuf_clk clk clk_src vdd12 0 sg13g2_buf_2

* macro: analog blocks and the sequencer
xana ant tx rx tx_on rx_on bias_en pre ready_in vdd33 vdd12 0 wanswitch_analog
xseq clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 0 seq_rtl
cready ready 0 20f

* 24 ns tone bursts every 0.25 us after the wake-up, the mode change and the power-down
vwake wake 0 pulse(0 1 3.1u 2n 2n 24n 250n 16)
vchange change 0 pulse(0 1 7.3u 2n 2n 24n 250n 8)
vdown down 0 pulse(0 1 10.3u 2n 2n 24n 250n 2)
benv env 0 v = v(wake) + v(change) + v(down)
btx tx_src 0 v = {atone} * v(env) * sin(2 * pi * {ftx} * time)
bant ant_src 0 v = {atone} * v(env) * sin(2 * pi * {fant} * time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

.save v(tx_src) v(ant_src) v(tx) v(ant) v(rx) v(env) v(ready) v(rst_n) v(pd) v(mode)
.save v(xana.g_tx_se) v(xana.g_rx_se) v(xana.en_b) v(xana.vb) v(vdd33) v(vdd12)

.control
set filetype=binary
tran 1n 10.8u
write system.raw
.endc
.end
