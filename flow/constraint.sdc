# ---------------------------------------------------------------------------
# constraint.sdc  timing of the Argetta logic at 256 kHz
# ---------------------------------------------------------------------------
current_design argetta_logic

# Clock
create_clock -name clk -period 3906.25 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# Inputs
# DOUT settles within the comparator's 100 ns decision time after the edge.
# rst and start come from the system clocked by the same CLK.
set_input_delay  200.0 -clock clk [get_ports {dout start rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout start rst}]

# Outputs
# TRIM, SHORT and RESET drive switch gates and the trim DAC, which have the
# first half period to settle before phase 2 integrates.
set_output_delay 1000.0 -clock clk [get_ports {trim[*] input_short loop_reset done}]

# WORD and VALID are read by the system on the next edge of CLK.
set_output_delay 1000.0 -clock clk [get_ports {word[*] valid}]

set_load 0.02 [all_outputs]
