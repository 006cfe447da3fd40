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
* digital 32 MHz clock into the sequencer's d_cosim; the clock reaches no analog block. At tt
* the smooth analog clock through kit buffers, held to a 2 ns step, took 65835 iterations; this
* clock took 35256 at a 2 ns step limit and 29666 at 8 ns, with the settled TX and RX loss
* within 0.001 dB of the smooth clock's at tt and ss_cold, both with the earlier twelve bursts
vosc osc_cntl 0 dc 1
aclk osc_cntl clk clk_osc
.model clk_osc d_osc(cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
xbuf_rst rst_n rst_src vdd12 0 sg13g2_buf_1
xbuf_pd pd pd_src vdd12 0 sg13g2_buf_1
xbuf_mode mode mode_src vdd12 0 sg13g2_buf_1

* macro: analog blocks and the sequencer
xana ant tx rx tx_on rx_on bias_en pre ready_in vdd33 vdd12 0 wanswitch_analog
xseq clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 0 seq_rtl
cready ready 0 20f

* 10 ns tone bursts every 0.25 us where they are judged: four from 0.25 us after the end of
* the precharge to past READY, four from the first after the break to past READY in RX, and
* one in power-down. The two tones sit 83.5 MHz apart, so the fit over the last 6.5 ns of each
* burst spans over half a beat
vwake wake 0 pulse(0 1 3.75u 2n 2n 10n 250n 4)
vchange change 0 pulse(0 1 5.5u 2n 2n 10n 250n 4)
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
tran 1n 7.3u 0 8n
write system.raw
.endc
.end
