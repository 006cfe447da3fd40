detector start-up: reference current after enable, from cold

.param vdd=3.3 vdd12=1.2
.include ../build/netlist/wanswitch_analog.spice
.include sg13g2_stdcell.spice

* supplies ramp from 0 with every node at 0
v33 vdd33 0 pwl(0 0 1u {vdd})
v12 vdd12 0 pwl(0 0 1u {vdd12})

* ports
r_ant ant 0 50
r_tx tx 0 50
r_rx rx 0 50

* bias and precharge rise together and the precharge ends 2 us later, as in the wake sequence
v_bias_en bias_en_a 0 pwl(0 0 2u 0 2.05u {vdd12})
x_buf_bias bias_en bias_en_a vdd12 0 sg13g2_buf_1
v_pre pre_a 0 pwl(0 0 2u 0 2.05u {vdd12} 4u {vdd12} 4.05u 0)
x_buf_pre pre pre_a vdd12 0 sg13g2_buf_1
v_low low_a 0 0
x_buf_tx tx_on low_a vdd12 0 sg13g2_buf_1
x_buf_rx rx_on low_a vdd12 0 sg13g2_buf_1
c_ready ready 0 10f

xdut ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 0 wanswitch_analog

.save v(vdd33) v(xdut.en33) v(xdut.xdet.ref_s) @n.xdut.xbias.xm_sink.nsg13_hv_pmos[ids]

.control
tran 5n 8u

let half = 0.5 * v(vdd33)[length(v(vdd33)) - 1]
let t_en = -1
let v_final = -1
let t_ref = -1
meas tran t_en when v(xdut.en33)=$&half rise=1
meas tran v_final avg v(xdut.xdet.ref_s) from=6u to=8u
if t_en <= 0 or v_final <= 0
  echo "t_us = -1"
  quit 1
end
* ref_s is the reference current times the 16 rppd units, so 90% of its final voltage is 90% of
* the final current. The enable edge couples a short spike into the branch, so the last rising
* crossing counts
let v90 = 0.9 * v_final
meas tran t_ref when v(xdut.xdet.ref_s)=$&v90 rise=last
if t_ref <= t_en
  echo "t_us = -1"
  quit 1
end
let t_us = (t_ref - t_en) * 1e6
echo "t_us = $&t_us"

* the sinking path on vb must stay off through the precharge and after it, so that vb and the
* detector's threshold are those of the string alone
let sink_na = -1
meas tran sink_top max @n.xdut.xbias.xm_sink.nsg13_hv_pmos[ids] from=2.05u to=8u
meas tran sink_bottom min @n.xdut.xbias.xm_sink.nsg13_hv_pmos[ids] from=2.05u to=8u
let sink_na = 1e9 * abs(sink_top)
if abs(sink_bottom) > abs(sink_top)
  let sink_na = 1e9 * abs(sink_bottom)
end
echo "sink_na = $&sink_na"
.endc
.end
