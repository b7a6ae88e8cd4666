# ----------------------------------------------------------------------------
# isocan_seq.sdc : timing constraints of the wake-up sequencer
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================
set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs
# ============================================================================
# pd is asynchronous to clk. Its release is synchronised in the RTL, and every
# flop but the first stage holds its reset value at that moment, so a late
# release costs at most one cycle. Recovery and removal are still timed,
# against a release up to a fifth of the period after the edge, to keep the
# reset tree balanced within one cycle.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports pd]
set_input_delay -clock clk -min 0.0                          [get_ports pd]

# ============================================================================
# Outputs
# ============================================================================
# en and fc drive switch gates of the analog blocks (about 20 um of gate on
# en), and ready leaves the macro. None is sampled by a clock, so the budget
# only keeps them within a fifth of the period after the edge.
set outputs [get_ports {en fc ready}]

set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                          $outputs
