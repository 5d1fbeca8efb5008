# Sequencer constraints

current_design sram_seq

# Clock at 125 MHz
# The flow reads the period from the line below, so keep its name.
set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# rstn is released by logic on the same clock, so its recovery and removal
# are timed like any other input.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
