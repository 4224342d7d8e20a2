current_design align

# the logic runs at 400 Hz; 100 ns is far stricter and keeps the flow's repair meaningful
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# inputs
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# outputs to the shifter bank and the drive chains
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
