current_design trim_sar

set clk_period 31250.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS AND LOADS
# Each input is taken as driven by a kit buffer, and each output drives one kit buffer
# input (2.3 fF) on about 5 fF of wire ahead of the analog switches.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.008 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT BUDGETS
# The delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The inputs have no fixed phase to the clock. Each data input is caught by two stages, and
# the search is idle when the reset is released, so a hold or removal miss delays an input
# or the release by one cycle and no more. The period stays as their setup and recovery bound.
set asynchronous_inputs [get_ports {rst_n trim_en data test_tie}]
set_input_delay {*}$outside 0.0 $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The outputs set analog switches and the trim DAC, which nothing samples on a clock edge.
set_output_delay {*}$outside 0.0 [all_outputs]
