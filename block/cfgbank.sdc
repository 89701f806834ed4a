# cfgbank's timing constraints (issue item 7), read by block/sta.tcl at every corner.
# Units: ns and pF, the Liberty files' own.

# Period 10 ns (100 MHz), chosen here, as architecture.md states none: a round figure for
# the register bus that writes the bank. The write port is one decoder level and one
# mux2_1 ahead of each flop, so the bus, not this block, sets the period.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
# No clock tree yet: every rdfxtp_1 takes CLK straight from the pin clk (the AO clock
# buffers come in step 6). Propagated, so the clock's arrival at each flop is the clk
# net's own delay from the routed parasitics (SPEF).
set_propagated_clock [get_clocks clk]
# Jitter of the bus clock and margin for the clock tree that is not there yet.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The bus logic outside takes 30 % of the period before an input and after an output.
set io_delay [expr {0.3 * $period}]
set data_in [get_ports {we addr[*] wdata[*]}]
# save, restore and sleep come from the always-on power controller outside, clocked by clk:
# inputs like the others.
set ctrl_in [get_ports {save restore sleep}]
set_input_delay $io_delay -clock clk $data_in
set_input_delay $io_delay -clock clk $ctrl_in
set_output_delay $io_delay -clock clk [get_ports {cfg[*] sleep_ack}]

# Every input but clk is driven by a kit buf_2; clk by a kit clkbuf_4, the strength of the
# aoclkbuf_4 that will drive the 32 flops in step 6. Every output drives 5 fF: a kit
# buf_2's input (1.7 fF at tt) and about 20 um of met1 outside.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $ctrl_in
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.005 [all_outputs]

# sleep to sleep_ack runs through the chain of header switches, and sleep_ack falls only
# once the switched rail is up: a handshake that the controller waits for over many
# cycles (synchronised on its side), not a one-cycle path. block/sta.tcl reports its
# delay on its own (sleep_to_sleep_ack_rise_ns and _fall_ns).
set_false_path -from [get_ports sleep] -to [get_ports sleep_ack]
