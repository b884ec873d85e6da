# ==============================================================================
# constraint.sdc   Lock clock and port budgets of wake_sequencer
# ==============================================================================

current_design wake_sequencer

set clk_period 30517.578
set io_max     0.2
set io_min     0.0

# ------------------------------------------------------------------------------
# Lock clock
# ------------------------------------------------------------------------------

create_clock -name lock -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# rst_n comes from the always-on synchroniser, which is clocked by the same
# lock net, so its earliest arrival is taken at the clock edge itself.
set_input_delay  -clock lock -max [expr {$io_max * $clk_period}] [get_ports rst_n]
set_input_delay  -clock lock -min [expr {$io_min * $clk_period}] [get_ports rst_n]
set_output_delay -clock lock -max [expr {$io_max * $clk_period}] [all_outputs]
set_output_delay -clock lock -min [expr {$io_min * $clk_period}] [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
