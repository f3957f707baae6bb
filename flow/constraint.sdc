current_design selftest

# 2.56 MHz chip clock
create_clock -name clk -period 390.6 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# The bit stream comes from the retiming flop on the same clock, TEST_EN and rst_n from
# pins. TEST_EN has its own two-flop synchroniser, but we still time it to keep the
# first stage's input path short.
set_input_delay 40.0 -clock clk [list [get_ports bitstream] [get_ports test_en] [get_ports rst_n]]
set_output_delay 40.0 -clock clk [list [get_ports test_mode] [get_ports test_sdo] [get_ports test_done]]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
