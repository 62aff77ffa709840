# Constraints of balf_cal, times in ns and loads in pF
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

# Drivers and loads
# The outputs drive the gates of analog switches and DAC bits, and the route to them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# cal_req, load_req, range_sel and rst_n each enter a two-flop synchroniser, so only their route is bounded.
set asynchronous [get_ports {cal_req load_req range_sel rst_n}]
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# NVM word
# The host holds nvm_word from before load_req rises until done rises, and it is taken two
# cycles or more after load_req rises, so it has no path to time.
set_false_path -from [get_ports {nvm_word[*]}]

# Outputs
# Every output must settle within a microsecond of its clock edge. cal moves on the
# falling edge, so its budget counts from that edge.
set output_budget 1000
set other_outputs [get_ports {code1[*] code2[*] quarter1 quarter2 orst strobe1 strobe2 done rng load_error}]
set_output_delay -clock clk -max [expr {$period - $output_budget}] $other_outputs
set_output_delay -clock clk -min 0 $other_outputs
set_output_delay -clock clk -clock_fall -max [expr {$period - $output_budget}] [get_ports cal]
set_output_delay -clock clk -clock_fall -min 0 [get_ports cal]

# Comparator results
# cmp1 and cmp2 move only after strobe1 or strobe2 rises, at most the output budget
# and the comparator's 1 us decision time after that edge. They are read a cycle later.
set comparator_ns 1000
set_input_delay -clock clk -max [expr {$output_budget + $comparator_ns}] [get_ports {cmp1 cmp2}]
set_input_delay -clock clk -min 0 [get_ports {cmp1 cmp2}]
