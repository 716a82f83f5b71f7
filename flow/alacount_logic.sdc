# Alacount logic constraints: 10 MHz, the logic on the falling edge, the analog on the rising.
current_design alacount_logic

# clock from the tester through 50 ohm with 1 ns edges
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {q rst_n tm_req}]
set_load 0.02 [all_outputs]

# q: the comparator latch changes it at most 10 ns after the rising edge; the logic samples
# it on the falling edge
set_input_delay -clock clk -max 10 [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# rst and tm change on the falling edge and must be settled 20 ns before the next rising
# edge, where the comparator decides
set_output_delay -clock clk -max 20 [get_ports {rst tm}]
set_output_delay -clock clk -min 0 [get_ports {rst tm}]

# count, valid, pass and ovr: the microcontroller samples them on the rising edge
set_output_delay -clock clk -max 20 [get_ports {count[*] valid pass ovr}]
set_output_delay -clock clk -min 0 [get_ports {count[*] valid pass ovr}]

# rst_n and tm_req are asynchronous and reach only their two-flop synchronisers, so they
# keep a bound on wire and buffer delay instead of a clocked budget, and no hold check. The
# zero input delay only gives the bound a reference edge.
set_input_delay -clock clk 0 [get_ports {rst_n tm_req}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {rst_n tm_req}]
set_false_path -hold -from [get_ports {rst_n tm_req}]
