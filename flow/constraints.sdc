# sopquint_logic clocks, ports and crossings

current_design sopquint_logic

# clocks

# The reference runs at 100 MHz, and the model locks it up to 102.5 MHz.
create_clock -name ref_clk -period 9.75 [get_ports ref_clk]

# The oscillator reaches 904 MHz at the top of band 0 at ff (tuning bench), and vctrl can pass
# the bench's 1.3 V during acquisition, so we time it at 950 MHz. fb is that divided by 8 and
# d200 divided by 4. Half of the band counter runs on d200's falling edge with its own reset
# synchroniser, so no path is launched on one edge of d200 and caught on the other.
create_clock -name fb -period 8.4 [get_ports fb]
create_clock -name d200 -period 4.2 [get_ports d200]

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# corner spread on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, in the reference domain

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay 2.0 -clock ref_clk $register_inputs
set_output_delay 2.0 -clock ref_clk [get_ports {reg_rdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_inputs
set_load 0.01 [get_ports {reg_rdata[*]}]

# analog side

# Codes, enables and flags drive static levels into the analog blocks, which sample none of them.
# Each must settle before the next reference edge, from whichever domain launches it.
set analog_outputs [get_ports {band[*] trim[*] thr[*] icp[*] en_bias en_vco en_ilfm en_out hold mode lock cal_fault}]
set_max_delay 9.75 -to $analog_outputs
set_load 0.01 $analog_outputs

# lock_wide, pk_hi, vlow and vhigh go straight into two-flop synchronisers (flag_sync).
set_false_path -from [get_ports {lock_wide pk_hi vlow vhigh}]

# rst_n asserts without a clock and is released through two flops in each domain.
set_false_path -from [get_ports rst_n]

# crossings

# window reaches each half of the counter through two flops (counter.window_in and
# counter.fall_window).
set_false_path -from [get_clocks ref_clk] -to [get_clocks d200]

# Each half's active flag returns through two flops, but the two counts cross without one and
# are read, through their adder, only after both flags have fallen, two reference cycles after
# their last change. We hold the whole group to one reference period.
set_max_delay 9.75 -ignore_clock_latency -from [get_clocks d200] -to [get_clocks ref_clk]

# ref_toggle reaches the fb domain through two flops (watchdog.toggle_in).
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]

# ref_lost clears ref_ok_sync without a clock and is released by its two flops, and the status
# register reads it live. Either way a change must arrive within one reference period.
set_max_delay 9.75 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]

