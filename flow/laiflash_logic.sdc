# ============================================================================
# laiflash_logic.sdc -- 250 MHz clock, port budgets and derate
# ============================================================================

current_design laiflash_logic

# Clock
set clock_period 4.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Thermometer inputs
# The latches decide when ph2 falls, half a period after clk_dig rises, and
# their SR latches hold the decision for a whole period; the decision is
# there at the latest 1.5 ns before the next clk_dig edge.
set therm_ports [get_ports therm*]
set_input_delay -max [expr {$clock_period - 1.5}] -clock clk $therm_ports
set_input_delay -min [expr {$clock_period / 2.0}] -clock clk $therm_ports

# Reset release
# The logic has no reset synchronizer of its own, so rst_n must be released
# in step with the clock. It is timed as the converter bench releases it, a
# quarter period before clk_dig rises.
set_input_delay [expr {0.75 * $clock_period}] -clock clk [get_ports rst_n]

# Outputs, a fifth of the period to the trims and the code register
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
