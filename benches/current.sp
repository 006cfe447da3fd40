current: wanswitch supply current in TX and in power-down, gate-level sequencer, 32 MHz clock
.param vdd=3.3 vdd12=1.2
.include ../build/netlist/wanswitch_analog.spice
.include seq_gates.inc

* the gate-level sequencer sets the step at every clock edge. reltol=1e-3 halved its time
* points at tt and moved its supply average by under 1%. Neither gear nor trap at this
* reltol has yet run the bench to its end without timestep too small at a bench buffer
.option reltol=1e-3 method=trap

* supplies of the IP
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}

* bench supply for the clock and control drivers, so their current is not counted
vbench vbench 0 {vdd12}

* clock and controls
vclk   clk_src   0 pulse(0 {vdd12} 10n 100p 100p 15.525n 31.25n)
vrst   rst_src   0 pwl(0 0 50n 0 50.2n {vdd12})
vpd    pd_src    0 pwl(0 {vdd12} 60n {vdd12} 60.2n 0 4u 0 4.0002u {vdd12})
vmode  mode_src  0 dc {vdd12}
xbclk  clk      clk_src  vbench 0 sg13g2_buf_4
xbrst  rst_n    rst_src  vbench 0 sg13g2_buf_1
xbpd   pd       pd_src   vbench 0 sg13g2_buf_1
xbmode mode     mode_src vbench 0 sg13g2_buf_1

* sequencer and the analog macro
xseq clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 0 seq_gates
xdut ant tx rx tx_on rx_on bias_en pre ready_in vdd33 vdd12 0 wanswitch_analog

* loads: 50 ohm on every RF port, a kit buffer on READY
rant ant 0 50
rtx  tx  0 50
rrx  rx  0 50
xbready ready_load ready vbench 0 sg13g2_buf_1

.control
set num_threads=1
save i(vdd33) i(vdd12) vdd12 tx_on rx_on bias_en ready
tran 10n 6u

* failure values are negative, so a missed measurement fails the row
let active_ua = -1
let pd_na = -1
let tx_seen = -1
let off_seen = -1
let supply12 = -1
let i33_on = 0
let i12_on = 0
let i33_pd = 0
let i12_pd = 0
meas tran i33_on avg i(vdd33) from=3u to=4u
meas tran i12_on avg i(vdd12) from=3u to=4u
meas tran i33_pd avg i(vdd33) from=5u to=6u
meas tran i12_pd avg i(vdd12) from=5u to=6u
meas tran supply12 avg v(vdd12) from=3u to=4u
meas tran tx_seen min v(tx_on) from=3u to=4u
meas tran off_seen max v(bias_en) from=5u to=6u

* the averages count only when TX was applied and the bias was off
if tx_seen > 0.8 * supply12
  let active_ua = -(i33_on + i12_on) * 1e6
end
if abs(off_seen) < 0.1 * supply12
  let pd_na = -(i33_pd + i12_pd) * 1e9
end
print active_ua pd_na
if active_ua <= 0
  echo "current: TX not reached or its average failed"
  quit 1
end
if pd_na <= 0
  echo "current: power-down not reached or its average failed"
  quit 1
end
.endc
.end
