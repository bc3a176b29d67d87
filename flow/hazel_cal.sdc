# ============================================================================
# hazel_cal.sdc           Calibration logic constraints
# ============================================================================

current_design hazel_cal

set period 1953.125

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.05 [all_outputs]

# The comparators change yp and yn at their strobe, the falling edge of clk, and the constraint
# gives them a tenth of a period to settle.
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports {yp yn}]
set_input_delay -clock clk -min [expr {0.5 * $period}] [get_ports {yp yn}]

# rst_n is asynchronous and drives only the reset synchronizer, whose output is timed.
set_false_path -from [get_ports rst_n]

# short, trim and clear act in phase 2, which starts at the falling edge of clk.
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
