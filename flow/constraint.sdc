current_design seq

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set asynchronous [get_ports {pd mode ready_in}]
set outputs [get_ports {bias_en pre tx_on rx_on ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd mode ready_in}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 6.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_input_delay -clock clk 0.0 [get_ports {rst_n pd mode ready_in}]

# pd, mode and ready_in change at any time and each meets a two-flop
# synchroniser (pd and mode also reach the clock gate and ready), so their
# paths keep a bound of a third of the period instead of the clock relation
# and have no hold check
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# rst_n is asserted and released with no relation to clk, so its recovery
# paths keep the same bound and it has no removal check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
