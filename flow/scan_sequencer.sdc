# Pixel-select sequencer, 50 MHz

source /opt/signoff/sdc.tcl

current_design scan_sequencer

set clk_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {run dwell[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_fraction}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asynchronous and must be released while run is low. The next state of every register
# then equals its reset state, so the release is not timed against the clock. The bound keeps the
# reset net within half a period.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
