vdd12ok: VDD12 threshold of the sensor and its VDD33 current, VDD33 up first
.param vdd=3.3 vdd12=1.2
.include sg13g2_stdcell.spice

* VDD33 first, then VDD12 ramped up over 20 us and back
vdd33 vdd33 0 pwl(0 0 1u {vdd})
vdd12 vdd12 0 pwl(0 0 2u 0 22u {vdd12} 32u {vdd12} 52u 0)

xdut safe_b vdd12 vdd33 0 vdd12ok

* next stage: the safe_b inputs of the four level shifters
xload_tx low_in safe_b tx_g tx_gb vdd12 vdd33 0 lsdrv
xload_rx low_in safe_b rx_g rx_gb vdd12 vdd33 0 lsdrv
xload_en low_in safe_b en_g en_gb vdd12 vdd33 0 lsdrv
xload_pre low_in safe_b pre_g pre_gb vdd12 vdd33 0 lsdrv
vlow low_src 0 0
xbuf low_in low_src vdd12 0 sg13g2_buf_1
cw safe_b 0 40f

.save v(vdd12) v(vdd33) v(safe_b) i(vdd33)

.control
set num_threads=1
tran 10n 54u

let half33 = 0.5 * v(vdd33)[length(v(vdd33)) - 1]
let v_up = -1
let v_down = -1
let v_peak = -1
let i33 = 0
meas tran v_up find v(vdd12) when v(safe_b)=$&half33 rise=1
meas tran v_down find v(vdd12) when v(safe_b)=$&half33 fall=1
meas tran v_peak max v(safe_b) from=0 to=1.9u
meas tran i33 avg i(vdd33) from=28u to=32u
if v_up <= 0 or v_down <= 0 or v_peak < 0
  echo "up_v = -1"
  quit 1
end
* the current is that of the sensor and the four level shifters that it holds
let i33_na = -i33 * 1e9
let peak_mv = v_peak * 1e3
let up_v = v_up
let down_v = v_down
echo "up_v = $&up_v"
echo "down_v = $&down_v"
echo "peak_mv = $&peak_mv"
echo "i33_na = $&i33_na"
.endc
.end
