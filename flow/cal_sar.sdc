# cal_sar at 1 MHz with a 5 % derate
create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The bench's clock edges take 5 ns, so the clock buffer sees that transition.
set_input_transition 5 [get_ports clk]

# comparator
# cmp_clk rises on the falling edge of clk and the StrongARM's latch resolves a few ns
# later. We allow it 100 ns and take cmp on the next rising edge.
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 5 [get_ports cmp]
set_input_transition 1 [get_ports cmp]

# rst_n comes from the power-on reset and is synchronised inside.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_input_transition 5 [get_ports rst_n]

# switch gates in the analog blocks and the comparator's clock
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
