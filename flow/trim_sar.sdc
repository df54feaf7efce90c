current_design trim_sar

# host clock, 50 MHz
set clk_period 20.0
create_clock -name clock -period $clk_period [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# host side
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# reset_n gets the same delays as the other inputs, because the host releases it from a synchroniser on this clock.
# Its recovery and removal checks stay in.
set_input_delay -clock clock -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clock -min 0.0 $inputs
set_output_delay -clock clock -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clock -min 0.0 $outputs

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
