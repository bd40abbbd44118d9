# abelia_cal: the search on the 32 MHz reference, the edge counter on the divided oscillator.
current_design abelia_cal

# Reference clock, 32 MHz
set ref_period 31.25
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Oscillator over 16: about 171 MHz at code 0 at the fast hot corner (2.733 GHz / 16 at the worst
# crossing); 5.0 ns (200 MHz) leaves margin above both
create_clock -name div_clk -period 5.0 [get_ports div_clk]

# The two clocks are asynchronous. Every path between them is a crossing that the logic makes safe
# by construction: the gate enters the divided-clock domain through two flip-flops (gate_sync);
# the count is read in the reference domain only after the gate has been closed for two reference
# cycles, so edges is static when it is sampled; the counter's clear (counter_reset_n =
# rst_n & ~clear) comes from the reference domain while the gate is closed, so no edge is counted
# as it is applied or released.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# Static pins, timed against the reference clock with 20% of its period outside the block
set io_delay [expr {0.2 * $ref_period}]
set static_inputs [get_ports {enable window[*] ratio[*]}]
set outputs [get_ports {code[*] done error count[*]}]
set_input_delay -clock ref_clk -max $io_delay $static_inputs
set_input_delay -clock ref_clk -min 0 $static_inputs
set_output_delay -clock ref_clk -max $io_delay $outputs
set_output_delay -clock ref_clk -min 0 $outputs

# rst_n is an asynchronous reset of both domains. It is released while enable is low (the
# macro's power-up order), when every register already holds its reset value and none changes at
# the release, and it is asserted at any time by design; so it has no timing to any clock.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Ports: driven by a small buffer, loaded like one flip-flop input and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# On-chip variation: 5% on cell and net delays, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
