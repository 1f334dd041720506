# ==============================================================================
# constraint.sdc  Sequencer timing constraints
# ==============================================================================

current_design sram_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The flow reads the synthesis period from the first clk_period line.
set clk_period  20.0
set output_max  [expr {0.3 * $clk_period}]
set async_max   2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

# Inputs are driven by sg13g2_buf_1 with 100 ps edges, as in the transistor
# benches. The 10 fF load stands for a kit gate and the wire into the macro.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
  -input_transition_rise 0.10 -input_transition_fall 0.10 [all_inputs]
set_load 0.010 [all_outputs]

# The outputs go to the macro's array controls and to the host, which register
# or use them at the next clock edge. Each path is given 30% of the period
# outside the block.
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# pd_req and rst_n have no clock. The zero input delay only lets every path
# from them count as constrained, because the bound below replaces the cycle.
# Their paths into the synchronisers keep that bound and no hold check.
set_input_delay 0.0 -clock clk [get_ports {pd_req rst_n}]
set_max_delay $async_max -ignore_clock_latency -from [get_ports {pd_req rst_n}]
set_false_path -hold -from [get_ports {pd_req rst_n}]

# release rises straight from pd_req falling, ahead of the synchroniser. A
# max delay to an output also counts its output delay, so this path is given
# the outside budget plus the same bound inside the block.
set_max_delay [expr {$output_max + $async_max}] -ignore_clock_latency \
  -from [get_ports pd_req] -to [get_ports release]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
