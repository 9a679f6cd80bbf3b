# ==============================================================================
# constraint.sdc   Timing constraints of citar_seq
# ==============================================================================

current_design citar_seq

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------
set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
# Every input is launched on the rising edge by a flop behind a clock tree like
# this one (the host's, or READ through the macro for RESP). The least input
# delay is that tree's latency and a clock-to-output delay at the fast corner.
set request_ports [get_ports {start_read start_test request_challenge[*] request_row[*] votes[*] rst_n}]

set_input_delay -max 10.0 -clock clk $request_ports
set_input_delay -min 0.25 -clock clk $request_ports

# RESP follows the rise of READ through the word line, the bit line and the
# read buffer, and holds until READ falls after the capturing edge.
set_input_delay -max 25.0 -clock clk [get_ports {RESP[*]}]
set_input_delay -min 0.25 -clock clk [get_ports {RESP[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# ------------------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------------------
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0  -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# loads
# ------------------------------------------------------------------------------
# busy, refused and the results go to the host logic beside the macro. Their
# load allows four gate inputs of about 2 fF in the kit's Liberty and 120 um of
# route at 0.1 fF/um, the figure of the project's wire estimate.
set_load 0.020 [get_ports {busy refused response[*] response_valid test_fail[*] test_pass test_done}]

# Each macro pin carries the load of citar_row, measured by the pin-load deck
# (benches/pin_loads.sp) at tt and 1.2 V as the charge of a full rise over VDD.
# The flow bench runs the deck first and stops when a figure here differs from
# the deck's by more than 0.1 fF; `make pin-loads` prints the figures to copy.
set_load 0.0673 [get_ports CEN]
set_load 0.0484 [get_ports OE]
set_load 0.0018 [get_ports {ROW[*]}]
set_load 0.0016 [get_ports {CH[*]}]
set_load 0.0009 [get_ports EVAL]
set_load 0.0009 [get_ports READ]
