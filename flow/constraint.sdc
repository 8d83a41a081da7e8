# Trim search timing
current_design sar_trim

# Search clock, 200 MHz
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# cmp: the comparator's SR latch, set within 3.5 ns of the clock edge
# The strobe rises about 0.5 ns after the edge, and the latch decides 100 uV within 2.3 ns of it at slow.
set_input_delay -max 3.5 -clock clk [get_ports cmp]
set_input_delay -min 0.5 -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# rst_n: asynchronous pad
# Its release passes a two-flop synchroniser and the search waits in reset until then,
# so recovery and removal at the reset pins are not timed.
set_false_path -from [get_ports rst_n]

# Outputs into the kit buffers of the analog side
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The kit Liberty's fanout limit, stated for the checks
set_max_fanout 8 [current_design]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
