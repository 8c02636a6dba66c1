current_design baotrip_testctl

# TESTER CLOCK
set clk_period 100
create_clock -name tclk -period $clk_period [get_ports tclk]

# KEY INPUT
# The tester changes TEST from 10 ns to 60 ns after the rising TCLK edge.
set_input_delay -clock tclk -max 60 [get_ports test]
set_input_delay -clock tclk -min 10 [get_ports test]

# RESET
# rst_n is the detector's reset, asserted at any time. The tester starts TCLK only after the
# reset has been released, so its release is timed in the same window as TEST to keep
# recovery and removal checked rather than cut.
set_input_delay -clock tclk -max 60 [get_ports rst_n]
set_input_delay -clock tclk -min 10 [get_ports rst_n]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# test_mode only drives the up-shifter to TM, which no clock samples, so it has no output delay.
set_load 0.01 [get_ports test_mode]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
