# trim_sar constraints

current_design trim_sar

# sample clock, 5.12 MHz
set period 195.3
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# tester drives
set tester_inputs [get_ports {RST_N TRIM_EN FUSE[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs
set_input_delay -clock clk -max 20 $tester_inputs
set_input_delay -clock clk -min 2 $tester_inputs

# The core's strobe flip-flop changes TOO_LONG td + 78 ns after the edge, with td from 4 to 11 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports TOO_LONG]
set_input_delay -clock clk -max 95 [get_ports TOO_LONG]
set_input_delay -clock clk -min 82 [get_ports TOO_LONG]

# The trim code must settle before the pulse starts, 4 ns after the edge at the earliest. It has
# no hold check, because the core samples no trim bit at the edge.
set trim_outputs [get_ports {TRIM[*] TRIM_HALF}]
set_output_delay -clock clk -max [expr {$period - 4.0}] $trim_outputs
set_load 0.03 $trim_outputs

# readout to the tester
set readout [get_ports {CODE[*] DONE}]
set_output_delay -clock clk -max 40 $readout
set_output_delay -clock clk -min 0 $readout
set_load 0.05 $readout

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
