# trim register constraints

current_design trim_register

# Tester clock
set period 20.0
create_clock -name tester_clock -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks tester_clock]
set_clock_transition 0.2 [get_clocks tester_clock]

# Tester inputs and trim outputs
set inputs [get_ports {rst_n write data[*] lock}]
set_input_delay -clock tester_clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock tester_clock -min 1.0 $inputs
set_output_delay -clock tester_clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock tester_clock -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
