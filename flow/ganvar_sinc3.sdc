# ==============================================================================
# ganvar_sinc3.sdc   Constraints of the sinc3 decimator
# ==============================================================================

set clk_period 195.3125

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01                          [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# DOUT changes within a few nanoseconds of the fall of P1E, which lies about
# half a period after the rising edge of CLK.
set_input_delay  -clock clk -max [expr 0.55 * $clk_period] [get_ports dout]
set_input_delay  -clock clk -min [expr 0.45 * $clk_period] [get_ports dout]

# The reset is asserted at any time but released by a register on the rising
# edge, so its release is timed like any other register output.
set_input_delay  -clock clk -max [expr 0.2 * $clk_period] [get_ports rst_n]
set_input_delay  -clock clk -min 0                        [get_ports rst_n]

# DATA and VALID are register outputs that the downstream block samples on the
# next rising edge, with a fifth of the period for its wiring and setup.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0                        [all_outputs]
