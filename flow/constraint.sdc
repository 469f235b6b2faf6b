# ------------------------------------------------------------------------------
# constraint.sdc : 32 MHz clock, port budgets and 5% derate
# ------------------------------------------------------------------------------

current_design bodpga_dcoc

set clock_period      31.25
set port_share        0.2
set output_load       0.02              ;# pF
set decision_late     10.0              ;# ns, comparator at ss_cold
set decision_early    1.4               ;# ns, comparator at ff_cold
set request_delay     5.0               ;# ns, pin to first flip-flop

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n, cal, recal and gain each enter a two flip-flop synchroniser, so no
# clock relation holds from these ports. rst_n's paths are false, and the
# released reset is timed from its synchroniser on, as recovery and removal.
# cal, recal and gain get a maximum delay alone, a sixth of the clock, so the
# chip adds little skew between gain's bits and a change still lands on at
# most two edges; their hold is false. The zero input delay starts each
# maximum delay at the pin.
set requests [get_ports {cal recal gain[*]}]

set_input_delay 0.0 -clock clk [get_ports {rst_n cal recal gain[*]}]
set_false_path -from [get_ports rst_n]
set_max_delay $request_delay -from $requests
set_false_path -hold -from $requests
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n cal recal gain[*]}]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

# The block run's 5.30 ns at ss_cold ran from strobe at the comparator's pin
# with 1 mV in, so the larger 10 ns also covers strobe's own path and smaller
# inputs. Each SR latch holds its decision until the next strobe rises, so the
# earliest change is a fast decision after a strobe edge.
set decisions [get_ports {cmp_i cmp_q}]

set_input_delay -max $decision_late  -clock clk $decisions
set_input_delay -min $decision_early -clock clk $decisions
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $decisions

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Each output drives a kit inverter at an analog block, and its wire
set_output_delay [expr {$clock_period * $port_share}] -clock clk [all_outputs]
set_load $output_load [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
