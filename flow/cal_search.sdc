# ============================================================================
# cal_search.sdc   4 MHz search clock, ports and 5% derate
# ============================================================================

current_design cal_search

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 250.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.5  [get_clocks clk]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set inputs  [list [get_ports rst_n] [get_ports cmp]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Minimum delays are zero, so every port path gets a hold check.
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

# retune comes from another clock domain and enters through the two-flop
# synchroniser, so its path to the first flop is not timed.
set_false_path -from [get_ports retune]
