* gate-level sequencer from synth/seq.ys, kit cells at transistor level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/gates/seq_gates.spice

.subckt seq_gates clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 vss
xcore clk rst_n pd mode ready_in bias_en pre tx_on rx_on ready vdd12 vss seq
.ends seq_gates
