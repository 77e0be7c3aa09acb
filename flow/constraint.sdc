# trim_search: CLK up to 100 kHz from the tester, below from the trim comparator
current_design trim_search

create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n below}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# below and rst_n settle within half a period of the edge that moved them. The
# outputs drive the ladder selections, the isolation and the comparator's half step,
# which have half a period too.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5000 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 5000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
