# ============================================================================
# constraint.sdc  sequencer timing at 100 MHz, 5% derate
# ============================================================================

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The registers take the rising edge of clk through the OR gate with pd.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Inputs are modelled as launched from clk's rising edge, which times the
# synchronisers, the reset recovery and the gating check on the clock gate.
set control_inputs [get_ports {rst_n pd band}]
set_input_delay -clock clk -max 2.0 $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $control_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
