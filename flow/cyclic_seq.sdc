# Sequencer constraints: 25 MHz CLK, every register on its falling edge
current_design cyclic_seq

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Switch driver side
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FH and FL are the digit that the switch driver freezes after the rising edge,
# 2 to 3 ns late at the slow corner and not before 0.5 ns at the fast one. RST_N
# is released from the same side of the edge; its assertion is asynchronous, and
# its release is timed here as the registers' recovery and removal.
set_input_delay -clock clk -max 3.0 [get_ports {FH FL RST_N}]
set_input_delay -clock clk -min 0.5 [get_ports {FH FL RST_N}]

# The switch driver captures PO and PS on the rising edge, half a period after
# the falling edge that sets them. CODE and VALID are read on the same edge.
set_output_delay -clock clk -max 1.0 [get_ports {PO PS CODE[*] VALID}]
set_output_delay -clock clk -min -0.5 [get_ports {PO PS CODE[*] VALID}]
