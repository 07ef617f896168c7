current_design lovpod_ctrl

# CLOCKS
set core_period 10.0
set gear_period 5.0
set strobe_period 5.0

create_clock -name clk   -period $core_period   [get_ports clk]
create_clock -name ck200 -period $gear_period   [get_ports ck200]
create_clock -name rclk  -period $strobe_period [get_ports rclk]

# clk and ck200 come from one source and rise together, so they stay one
# synchronous group and the clk to ck200 paths of tx_gear are timed.

# STROBE DOMAIN CROSSING
# rclk is the divided read strobe and has no phase relation to clk. Only the
# Gray pointers, the overflow toggle, the FIFO entries and ren (which clears the
# packing) cross, each into a two-flop synchroniser or behind a synchronised
# pointer. A max delay of one rclk period, without clock latency, keeps the bits
# of a pointer within one capture cycle of each other, and the hold check across
# the two domains has no meaning.
set_max_delay $strobe_period -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks {clk ck200}]
set_max_delay $strobe_period -ignore_clock_latency -from [get_clocks {clk ck200}] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks {clk ck200}]
set_false_path -hold -from [get_clocks {clk ck200}] -to [get_clocks rclk]

# INPUTS
set bus_inputs [get_ports {reg_addr* reg_wdata* reg_we zq_q rst_n}]
set_input_delay -max [expr 0.2 * $core_period] -clock clk $bus_inputs
set_input_delay -min 0.0 -clock clk $bus_inputs

# The demultiplexer's word changes just after rclk rises and is taken on the
# falling edge, half a period later.
set_input_delay -max 1.0 -clock rclk [get_ports rdata*]
set_input_delay -min 0.0 -clock rclk [get_ports rdata*]

# OUTPUTS
set line_outputs [get_ports {t0* t1* t2*}]
set_output_delay -max [expr 0.2 * $gear_period] -clock ck200 $line_outputs
set_output_delay -min 0.0 -clock ck200 $line_outputs

set core_outputs [get_ports {reg_rdata* zq_pu* zq_pd* replica_pu* replica_pd* zq_en zq_clk vref* dly* ren odt_en
    wen write_vref* read_pattern busy trained error}]
set_output_delay -max [expr 0.2 * $core_period] -clock clk $core_outputs
set_output_delay -min 0.0 -clock clk $core_outputs

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
