# ---------------------------------------------------------------------------
# constraint.sdc   timing of the range controller
# ---------------------------------------------------------------------------

current_design dalia_ctrl

# Clock
create_clock -name clk -period 500000 [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# rst_n and range_req change at any phase of CLK. They are timed from the
# CLK rise at the pins with no input delay, which bounds each path inside
# the block to a period. For rst_n this keeps the recovery and removal
# checks, so a release at a CLK rise is taken one rise later by every flop.
set_input_delay 0 -clock clk [get_ports {rst_n range_req}]

# range_req reaches only the first flop of its two-flop synchroniser. That
# flop may take a change one rise early or late, or go metastable, and the
# second flop gives it a period to settle, so the hold check is false.
set_false_path -hold -from [get_ports range_req]

# Outputs
# The amplifier's latch takes range until the CLK fall, and the receiver
# samples valid at the next CLK rise.
set_output_delay 250000 -clock clk [get_ports range]
set_output_delay 0      -clock clk [get_ports valid]
