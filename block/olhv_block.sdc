# 10 ns clock on clk; the ports are timed against the same clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# The ports come from and go to registers of the same clock outside the block, so their delays
# are 20% of the period. rn gets the same delay, which times its recovery and removal.
set_input_delay 2 -clock clk [get_ports {rn data[*] count_enable a[*] b[*] carry_in}]
set_output_delay 2 -clock clk [all_outputs]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
