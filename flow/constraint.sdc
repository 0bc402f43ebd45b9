current_design thorncal_cal

# clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# analog neighbour
# comp_out settles within the comparator's strobe and rst_n comes from the
# power-on reset, so both get a wide input budget against clk
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max 50 $inputs
set_input_delay -clock clk -min 0 $inputs
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
