current_design sairamp_logic

# CLOCK
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set inputs   [all_inputs -no_clocks]
set outputs  [all_outputs]
set controls [get_ports {rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en test_level dis_in}]

# INPUTS
# start, tm, tsel and rst_n come from the array's sequencer, shared by every column, on the
# rising edge. rst_n is timed as a synchronous release (recovery and removal).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 12 $inputs
set_input_delay -clock clk -min 1 $inputs

# The comparator decides on the rising edge and cmp settles a few ns later.
# The logic samples it on the falling edge.
set_input_delay -clock clk -max 8 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# OUTPUTS
# The code and flags run down the column to the readout register at the array's edge.
# Every output starts from this budget, and the channel's controls below override it.
set_load 0.05 $outputs
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# Each control drives a kit buffer in the channel and must settle within 10 ns of the rising edge.
set_load 0.01 $controls
set_output_delay -clock clk -max 30 $controls
set_output_delay -clock clk -min 0 $controls

# cmp_en leaves on the falling edge and gates the comparator clock, so it must settle
# before the next rising edge.
set_load 0.01 [get_ports cmp_en]
set_output_delay -clock clk -max 5 [get_ports cmp_en]
set_output_delay -clock clk -min 0 [get_ports cmp_en]
