current: wanswitch supply current in power-down and in TX, gate-level sequencer, 32 MHz clock
* one run of the current command bench (python -m wanswitch.current), which fills in the marked
* fields: the corner's header and cells, the kit's cell library, the synthesised sequencer, and
* the stop time with the flag that says whether the run reaches TX
.include $header
.include $netlist
.include top.spice
.include $stdcells
.include $gates

.subckt seq_gates clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 vss
xcore clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 vss seq
.ends seq_gates

* klu cuts the time an iteration by about a quarter. Looser tolerances gain under 5% of the
* iterations and stop on timestep too small at a bench buffer, as do slower clock ramps
.option reltol=1e-3 method=trap klu

* supplies of the IP, the sequencer's VDD12 apart so that its share is printed
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vseq vdd12_seq 0 {vdd12}

* bench supply for the clock and control drivers, so their current is not counted
vbench vbench 0 {vdd12}

* clock and controls
vclk   clk_src   0 pulse(0 {vdd12} 10n 100p 100p 15.525n 31.25n)
vrst   rst_src   0 pwl(0 0 50n 0 50.2n {vdd12})
vpd    pd_src    0 pwl(0 {vdd12} 400n {vdd12} 400.2n 0)
vmode  mode_src  0 dc {vdd12}
xbclk  clk      clk_src  vbench 0 sg13g2_buf_4
xbrst  rst_n    rst_src  vbench 0 sg13g2_buf_1
xbpd   pd       pd_src   vbench 0 sg13g2_buf_1
xbmode mode     mode_src vbench 0 sg13g2_buf_1

* sequencer and the analog macro
xseq clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12_seq 0 seq_gates
xdut ant tx rx tx_on rx_on bias_en pre ready_in vdd33 vdd12 0 wanswitch_analog

* loads: 50 ohm on every RF port, a kit buffer on READY
rant ant 0 50
rtx  tx  0 50
rrx  rx  0 50
xbready ready_load ready vbench 0 sg13g2_buf_1

* power-down comes first, from reset with pd high at the operating point, which is the
* settled power-down state, and with clk running. pd falls at 0.4 us and ready rises
* about 2.7 us later. Each window is 8 whole clock cycles
.control
set num_threads=1
save i(vdd33) i(vdd12) i(vseq) vdd12 tx_on bias_en ready xseq.xcore.gclk xseq.xcore.clock_gate.clk_latch
tran 10n $stop

* failure values are negative, so a missed measurement fails the row
let pd_na = -1
let active_ua = -1
let supply12 = -1
let off_bias = -1
let off_latch = -1
let on_tx = -1
let on_ready = -1
let on_gclk = -1
let i33_pd = 0
let i12_pd = 0
let iseq_pd = 0
let i33_on = 0
let i12_on = 0
let iseq_on = 0

* power-down, cycles 4 to 12
meas tran i33_pd avg i(vdd33) from=135n to=385n
meas tran i12_pd avg i(vdd12) from=135n to=385n
meas tran iseq_pd avg i(vseq) from=135n to=385n
meas tran supply12 avg v(vdd12) from=135n to=385n
meas tran off_bias max v(bias_en) from=135n to=385n
meas tran off_latch min v(xseq.xcore.clock_gate.clk_latch) from=135n to=385n

* a figure counts only with the bias off and clk held off the gate latch
if abs(off_bias) < 0.1 * supply12 and off_latch > 0.9 * supply12
  let pd_na = -(i33_pd + i12_pd + iseq_pd) * 1e9
end
let pd_vdd33_na = -i33_pd * 1e9
let pd_vdd12_na = -i12_pd * 1e9
let pd_seq_na = -iseq_pd * 1e9
print pd_na pd_vdd33_na pd_vdd12_na pd_seq_na
if pd_na <= 0
  echo "current: power-down not reached, CLK not held off the latch, or its average failed"
  quit 1
end

* TX after READY, cycles 100 to 108, where the run reaches them; a figure counts only with tx
* applied, ready high and the gated clock stopped
if $active
  meas tran i33_on avg i(vdd33) from=3.135u to=3.385u
  meas tran i12_on avg i(vdd12) from=3.135u to=3.385u
  meas tran iseq_on avg i(vseq) from=3.135u to=3.385u
  meas tran on_tx min v(tx_on) from=3.135u to=3.385u
  meas tran on_ready min v(ready) from=3.135u to=3.385u
  meas tran on_gclk max v(xseq.xcore.gclk) from=3.135u to=3.385u
  if on_tx > 0.9 * supply12 and on_ready > 0.9 * supply12 and abs(on_gclk) < 0.1 * supply12
    let active_ua = -(i33_on + i12_on + iseq_on) * 1e6
  end
  let on_vdd33_ua = -i33_on * 1e6
  let on_vdd12_ua = -i12_on * 1e6
  let on_seq_ua = -iseq_on * 1e6
  print active_ua on_vdd33_ua on_vdd12_ua on_seq_ua
  if active_ua <= 0
    echo "current: TX or READY not reached, gated clock running, or its average failed"
    quit 1
  end
end
.endc
.end
