# A combinational block: a virtual clock times every path from an input to an output.
set clk_period 4.0
create_clock -name vclk -period $clk_period

set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# the inputs come from kit gates, and each output drives 12 fF
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.012 [all_outputs]
