# ditra_ctrl timing constraints

# clocks
# fb_clk at the fastest rate the band search can see: band 31 at ff_cold over N = 13
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk -period 7.5 [get_ports fb_clk]
set_clock_uncertainty 0.1 [all_clocks]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# register port, synchronous to ref_clk
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 6.0 $register_inputs
set_input_delay -clock ref_clk -min 1.0 $register_inputs
set_output_delay -clock ref_clk -max 4.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The analog flags reach only ditra_sync first stages and rst_n only the
# clear pins of the two ditra_reset_sync cells. They keep a setup bound (one
# reference period, or the crossing's 7.5 ns into the fb_clk cell), and their
# hold and removal checks are cut because no clock launches them.
set async_inputs [get_ports {win_hi win_lo ph_in ph_out rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# Clock crossings go through two-flop synchronisers, except the watchdog's
# ref_lost, which also gates cp_en, lock and lol on their way out. Every
# crossing path is held to one fb_clk period, not cut by clock groups, so the
# 9-bit Gray count into ref_clk keeps its skew under one step of the count.
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
