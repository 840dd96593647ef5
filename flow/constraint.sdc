# ==============================================================================
# constraint.sdc  PH1 clock, port budgets and derate for the sequencer
# ==============================================================================

current_design sequencer

# PH1 at 1 kHz
set period_ns 1000000.0
create_clock -name ph1 -period $period_ns [get_ports ph1]

# ports
set_input_delay  [expr {0.2 * $period_ns}] -clock ph1 [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period_ns}] -clock ph1 [all_outputs]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05
