# ==========================================================================
# constraint.sdc  clock and port budgets of the routed test block
# ==========================================================================

current_design su_block

# the platform reads the period for ABC from the line "set clk_period"
set clk_period 10.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
