wanswitch system bench: both supply ramp orders, wake, TX, RX and power-down with the sequencer in d_cosim
.include ../build/netlist/wanswitch_analog.spice
.include seq_rtl.inc

.param vdd=3.3 vdd12=1.2
.param ftx=2.400g fant=2.4835g atone=0.2

* coarser than the header: the tone bursts set the step. gear damps the bursts (TX loss 0.12 dB
* high at ss_cold), and trap at reltol=3e-3 stops with timestep too small where the bias driver
* turns off at ss_cold; 2e-3 runs through with the loss within 0.01 dB of 1e-3
.option reltol=2e-3 method=trap

* supplies: VDD12 first, both down, then VDD33 first
vdd33 vdd33 0 pwl(0 0 0.25u 0 0.4u {vdd} 0.55u {vdd} 0.7u 0 0.8u 0 0.95u {vdd})
vdd12 vdd12 0 pwl(0 0 0.15u {vdd12} 0.55u {vdd12} 0.7u 0 1.1u 0 1.25u {vdd12})

* control from the radio through kit cells on VDD12
vrst rst_src 0 pwl(0 0 1.35u 0 1.352u {vdd12})
vpd pd_src 0 pwl(0 {vdd12} 1.5u {vdd12} 1.502u 0 6.4u 0 6.402u {vdd12})
vmode mode_src 0 pwl(0 {vdd12} 4.85u {vdd12} 4.852u 0)
* smooth clock, about 0.3 ns edges, with no breakpoints: a pulse source's four a cycle cost
* about 37 steps a cycle. The edges are not resolved and time the sequencer to within one step,
* at most 2 ns, far inside the 0.25 us that the bursts resolve. With a 10 ns step limit the run
* stopped with timestep too small in the VDD33-first ramp at ff_hot
bclk clk_src 0 v = {vdd12} / 2 * (1 + tanh(40 * sin(2 * pi * 32e6 * (time - 7.8125n))))
xbuf_rst rst_n rst_src vdd12 0 sg13g2_buf_1
xbuf_pd pd pd_src vdd12 0 sg13g2_buf_1
xbuf_mode mode mode_src vdd12 0 sg13g2_buf_1
xbuf_clk clk clk_src vdd12 0 sg13g2_buf_2

* macro: analog blocks and the sequencer
xana ant tx rx tx_on rx_on bias_en pre ready_in vdd33 vdd12 0 wanswitch_analog
xseq clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 0 seq_rtl
cready ready 0 20f

* 10 ns tone bursts every 0.25 us where they are judged: from the end of the precharge
* to past READY, after the mode change, and in power-down. The two tones sit 83.5 MHz
* apart, so the fit over the last 6.5 ns of each burst spans over half a beat
vwake wake 0 pulse(0 1 3.5u 2n 2n 10n 250n 6)
vchange change 0 pulse(0 1 5.25u 2n 2n 10n 250n 5)
vdown down 0 pulse(0 1 7.25u 2n 2n 10n 250n 1)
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
tran 1n 7.3u 0 2n
write system.raw
.endc
.end
