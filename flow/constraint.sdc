# Moipul logic constraints

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drive and load
set outputs [list [get_ports det] [get_ports rx_data]]
set_input_transition 0.1 [all_inputs]
set_load 0.01 $outputs

# Strobe and decision
# Delays count from the CLK edge 5 ns after transmit. STB rises at 9 ns and
# falls at 19 ns, 4 ns after an edge, so it gets 1 ns either way.
set_input_delay -clock clk -max 5.0 [get_ports stb]
set_input_delay -clock clk -min 3.0 [get_ports stb]

# COMP is taken at the edge at 15 ns. Its maximum delay is the slowest COMP
# rise that the receiver benches print (comp_rise_ns) over every corner, plus
# 1 ns of margin. In the clean-clone run of commit 8579516 that was 11.89 ns
# after transmit, 6.89 ns after the edge at 5 ns, in the power-up bench at
# ss_cold, so 7.0 ns is taken. COMP changes no sooner than
# 4 ns after an edge, because it follows the strobe's edges.
set comp_rise_after_edge 7.0
set comp_margin 1.0
set_input_delay -clock clk -max [expr {$comp_rise_after_edge + $comp_margin}] [get_ports comp]
set_input_delay -clock clk -min 3.0 [get_ports comp]

# Reset and outputs
# The chip releases RST_N from a register on CLK and reads DET and RX_DATA
# on CLK, each with half a period to itself.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_output_delay -clock clk -max 5.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
