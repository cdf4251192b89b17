current_design aldtri_ctrl

# the host's clock, 50 MHz
set clk_period 20.0
create_clock -name pclk -period $clk_period [get_ports pclk]
set_clock_uncertainty 0.25 [get_clocks pclk]

# host port: 20% of the period on each side
set_input_delay [expr {0.2 * $clk_period}] -clock pclk [get_ports {sel wr addr[*] wdata[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock pclk [get_ports {rdata[*]}]
# en, range and trim are static levels into the level shifters: held to the same budget
set_output_delay [expr {0.2 * $clk_period}] -clock pclk [get_ports {en range trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
# a level shifter's input and a short wire
set_load 0.01 [all_outputs]

# the power-on reset's assertion and the oscillator's clock are asynchronous: each enters through two flops
set_false_path -from [get_ports {rst_n clk_st}]

# 5% on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
