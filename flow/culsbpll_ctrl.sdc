# culsbpll_ctrl constraints

current_design culsbpll_ctrl

# Clocks
create_clock -name ref -period 20.0 [get_ports clk]
# fb: the fastest band at the count point over ratio 8, band 3 at vs_max at ff, 1.26 V, 125 C
# (2218 MHz on the extracted ring), rounded up to 2.29 GHz
create_clock -name fb -period 3.5 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ref reaches fb only through the counter's asynchronous reset, which is released while fb is
# stopped, so no path from ref to fb is timed.
set_false_path -from [get_clocks ref] -to [get_clocks fb]

# fb reaches ref only as the Gray count into its two-flop synchroniser. Each bit may settle late
# there, but every bit must arrive within one fb period of its launch, so that no two bits of a
# sample come from counts two steps apart: one fb period of data path, without the clocks'
# insertion delays, on every path from fb into ref, and no hold check across the two clocks.
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [delete_from_list [all_inputs] [get_ports {clk fb}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock ref -max 4.0 $inputs
set_input_delay -clock ref -min 0.2 $inputs
set_output_delay -clock ref -max 4.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]
