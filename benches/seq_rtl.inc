* sequencer RTL in d_cosim, with kit buffers on every pin but clk, which is a digital
* node from the bench's clock: an analog clock would set the bench's step
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seq_rtl clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 vss

* input buffers
xbuf_rst_n    rst_n_b    rst_n    vdd12 vss sg13g2_buf_1
xbuf_pd       pd_b       pd       vdd12 vss sg13g2_buf_1
xbuf_mode     mode_b     mode     vdd12 vss sg13g2_buf_1
xbuf_ready_in ready_in_b ready_in vdd12 vss sg13g2_buf_1

aadc [rst_n_b pd_b mode_b ready_in_b] [rst_n_d pd_d mode_d ready_in_d] seq_adc

* d_cosim lists vector bits from the most significant, as in the wrapper's
* in = {ready_in, mode, pd, rst_n, clk} and out = {ready, rx_on, tx_on, pre, bias_en}
acore [ready_in_d mode_d pd_d rst_n_d clk] [ready_d rx_on_d tx_on_d pre_d bias_en_d] seq_core

adac [bias_en_d pre_d tx_on_d rx_on_d ready_d] [bias_en_a pre_a tx_on_a rx_on_a ready_a] seq_dac

* output buffers
xbuf_bias_en bias_en bias_en_a vdd12 vss sg13g2_buf_1
xbuf_pre     pre     pre_a     vdd12 vss sg13g2_buf_1
xbuf_tx_on   tx_on   tx_on_a   vdd12 vss sg13g2_buf_1
xbuf_rx_on   rx_on   rx_on_a   vdd12 vss sg13g2_buf_1
xbuf_ready   ready   ready_a   vdd12 vss sg13g2_buf_1

* the bridges sit between kit buffers, so their own edges never reach a block
.model seq_adc adc_bridge in_low={0.5*vdd12} in_high={0.5*vdd12} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd12} out_undef={0.5*vdd12} t_rise=50p t_fall=50p
.model seq_core d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=10p

.ends seq_rtl
