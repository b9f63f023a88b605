current_design hawserclock_logic

# clocks
create_clock -name clk_core -period 10.0 [get_ports clk_core]
create_clock -name tx_clk200 -period 5.0 [get_ports tx_clk200]
create_clock -name rx_clk200 -period 5.0 [get_ports rx_clk200]
create_clock -name ring_div16 -period 40.0 [get_ports ring_div16]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net, so that the flow repairs against the same derate that sign-off times with
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tx_clk200 is divided down to clk_core with rising edges together, so the two are timed as one
# family and the core words reach the 8:4 stage on the tx_clk200 edge 5 ns after the core edge.

# rx_clk200 is mesochronous with clk_core at any phase. Its words cross through the FIFO, whose Gray
# write pointer is synchronised by two core flops, and every entry is read at least two core cycles
# after its pointer moved. The crossing keeps a bound of one rx_clk200 period and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks rx_clk200] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks rx_clk200] -to [get_clocks clk_core]

# ring_div16 is only counted, through a two-flop synchroniser in the core domain
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ring_div16] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks ring_div16] -to [get_clocks clk_core]

# rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain
set_false_path -from [get_ports rst_n]

# ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write reg_read}]
set core_outputs [get_ports {reg_rdata[*] band[*] hold pd_weight[*] pd_sign[*] deemph[*] data_enable}]
set_input_delay -max 2.0 -clock clk_core $register_inputs
set_input_delay -min 0.0 -clock clk_core $register_inputs
set_output_delay -max 2.0 -clock clk_core $core_outputs
set_output_delay -min 0.0 -clock clk_core $core_outputs
set_output_delay -max 1.0 -clock tx_clk200 [get_ports {tx_data[*]}]
set_output_delay -min 0.0 -clock tx_clk200 [get_ports {tx_data[*]}]
set_input_delay -max 1.0 -clock rx_clk200 [get_ports {rx_data[*] rx_edge[*]}]
set_input_delay -min 0.0 -clock rx_clk200 [get_ports {rx_data[*] rx_edge[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
