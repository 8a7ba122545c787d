# ============================================================================
# constraint.sdc    timing of the tuning sequencer
# ============================================================================

current_design tune_seq

# clock
# At band 4 the detector controls change on both edges, so the falling-edge
# registers make half-cycle paths, which the negative-edge clocking times.
set period 28.306
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# pins
# rst_n, tune, dz and band are asynchronous and each enters a two-stage
# synchronizer, so their budget is a plain fifth of the period.
set inputs [list [get_ports rst_n] [get_ports tune] [get_ports dz] [get_ports {band[*]}]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_input_transition 0.5 $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
