# at_mean_arrival counts port budgets from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

current_design sequencer

# clock
set period 5000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# each phase output drives one switch driver of the analog core (about 10 fF of gate) over a
# route estimated at 20 fF. ready leaves the block for the integrator's logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [get_ports {ph1 ph2 clear hold}]
set_load 0.05 [get_ports ready]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port budgets
# pd is asynchronous to clk, but its release is timed as if it came from a register on the
# same clock, so that the repair keeps every register's recovery and removal checks clean
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports pd]
set_input_delay {*}$outside -min 0 [get_ports pd]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
