# ------------------------------------------------------------------------------
# constraint.sdc : 16 MHz clock, port budgets and 5% derate
# ------------------------------------------------------------------------------

current_design bodpga_dcoc

set clock_period  62.5
set port_share    0.2
set output_load   0.02                  ;# pF

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# rst_n is timed as an input, so its release meets recovery and removal.
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_input_delay  [expr {$clock_period * $port_share}] -clock clk $inputs
set_output_delay [expr {$clock_period * $port_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# Each output drives a kit inverter at an analog block, and its wire
set_load $output_load [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
