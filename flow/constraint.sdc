# range_fsm constraints

current_design range_fsm

# readout clock
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comparator inputs
# The comparators watch OUT in the integrate phase, which is the low half of
# clk, and OUT settles within 2.5 us of its start. With 0.5 us for the
# comparators, over and under are valid 8 us after the rising edge. They can
# change right after that edge, when the reset phase begins.
set comparator_inputs [get_ports {over under}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparator_inputs
set_input_delay -clock clk -max 8000 $comparator_inputs
set_input_delay -clock clk -min 0 $comparator_inputs

# reset
# Give rst_n the comparators' budget, so that its release is checked for
# recovery and removal against clk.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rst_n]
set_input_delay -clock clk -max 8000 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# bank select outputs
# cf_sel and range must settle within 2 us of the rising edge, early in the
# reset phase, so that S_P holds the new bank at VCM for the rest of it.
set bank_outputs [all_outputs]
set_load 0.05 $bank_outputs
set_output_delay -clock clk -max [expr {$clk_period - 2000}] $bank_outputs
set_output_delay -clock clk -min 0 $bank_outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
