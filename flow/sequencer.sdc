# Sequencer constraints

current_design sequencer

set clk_period 12.5
set io_share 0.2

# MCLK, 80 MHz
create_clock -name mclk -period $clk_period [get_ports MCLK]
set_clock_uncertainty 0.1 [get_clocks mclk]

# Ports at a fifth of the period, driven and loaded like neighbouring cells
set io_delay [expr {$clk_period * $io_share}]
set_input_delay $io_delay -clock mclk [all_inputs -no_clocks]
set_output_delay $io_delay -clock mclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
