detector threshold: bias and det on the real vb load, slow ramp from power-down

.param vdd=3.3 vdd12=1.2
.include ../build/netlist/wanswitch_analog.spice
.include sg13g2_stdcell.spice

* supplies
v33 vdd33 0 {vdd}
v12 vdd12 0 {vdd12}

* ports
r_ant ant 0 50
r_tx tx 0 50
r_rx rx 0 50

* control through kit buffers, precharge and both throws held off
v_bias_en bias_en_a 0 pwl(0 0 5u 0 5.05u {vdd12})
x_buf_bias bias_en bias_en_a vdd12 0 sg13g2_buf_1
v_low low_a 0 0
x_buf_pre pre low_a vdd12 0 sg13g2_buf_1
x_buf_tx tx_on low_a vdd12 0 sg13g2_buf_1
x_buf_rx rx_on low_a vdd12 0 sg13g2_buf_1
c_ready ready 0 10f

xdut ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 0 wanswitch_analog

.save v(vdd12) v(ready) v(xdut.vb) v(xdut.xbias.tap)

.control
tran 20n 160u 0 1u

* vb is within about 0.5% of final at 160 us, and the tap carries a third of that error
let half = 0.5 * v(vdd12)[0]
let vb_at = -1
let vb_final = -1
meas tran vb_at find v(xdut.vb) when v(ready)=$&half rise=1
meas tran vb_final find v(xdut.xbias.tap) at=160u
if vb_at <= 0 or vb_final <= 0
  echo "threshold_pct = -1"
  quit 1
end
let threshold_pct = 100 * vb_at / vb_final
echo "threshold_pct = $&threshold_pct"
.endc
.end
