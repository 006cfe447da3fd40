lsdrv: level shifter and drivers flip both ways, input through a kit buffer, loaded as in the macro
.param vdd=3.3 vdd12=1.2
.include sg13g2_stdcell.spice

vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}

* input from the sequencer side
vin in_src 0 pulse(0 {vdd12} 50n 0.2n 0.2n 150n 300n)
xbuf in in_src vdd12 0 sg13g2_buf_1

* safe_b from its own sensor, as in the macro
xok safe_b vdd12 vdd33 0 vdd12ok
xdut in safe_b out out_b vdd12 vdd33 0 lsdrv

* next stage of each output: wire, then two 50 kohm rhigh gate feeds into about 1.5 pF of gate
cw_out out 0 30f
xr_out1 out g_out1 0 rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
xr_out2 out g_out2 0 rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
xc_out1 g_out1 0 cap_cmim w=39e-6 l=39e-6 m=1
xc_out2 g_out2 0 cap_cmim w=39e-6 l=39e-6 m=1
cw_out_b out_b 0 30f
xr_outb1 out_b g_outb1 0 rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
xr_outb2 out_b g_outb2 0 rhigh w=0.5e-6 l=16.8e-6 m=1 b=0
xc_outb1 g_outb1 0 cap_cmim w=39e-6 l=39e-6 m=1
xc_outb2 g_outb2 0 cap_cmim w=39e-6 l=39e-6 m=1

.save v(in) v(out) v(out_b) v(safe_b) v(vdd12) v(vdd33)

.control
set num_threads=1
tran 20p 350n

let half12 = 0.5 * v(vdd12)[0]
let half33 = 0.5 * v(vdd33)[0]
let edge_in_up = -1
let edge_in_down = -1
let edge_out_up = -1
let edge_out_down = -1
meas tran edge_in_up when v(in)=$&half12 rise=1
meas tran edge_out_up when v(out)=$&half33 rise=1
meas tran edge_in_down when v(in)=$&half12 fall=1
meas tran edge_out_down when v(out)=$&half33 fall=1
if edge_in_up <= 0 or edge_out_up <= edge_in_up or edge_in_down <= 0 or edge_out_down <= edge_in_down
  echo "delay_ns = -1"
  quit 1
end
let rise_ns = (edge_out_up - edge_in_up) * 1e9
let fall_ns = (edge_out_down - edge_in_down) * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
