# Mode decoder constraints

current_design mode_decoder

# Time the static pins against a virtual clock
set clk_period 5.0
create_clock -name vclk -period $clk_period

# Budget the ports outside the block
set_input_delay  -max 1.0 -clock vclk [all_inputs]
set_input_delay  -min 0.2 -clock vclk [all_inputs]
set_output_delay -max 1.0 -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# Model the pads and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
