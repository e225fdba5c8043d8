current_design tap_ctrl

set sclk_period 100.0

# clocks
create_clock -name sclk -period $sclk_period [get_ports sclk]

# csn is modelled as a clock of the sclk period. It rises 15 ns after the last
# sclk rise of a frame, the shortest gap in the logic bench, and falls 35 ns
# ahead of the next rise, where the tester leaves at least 50 ns.
create_clock -name csn -period $sclk_period -waveform {15 65} [get_ports csn]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sdi changes within 10 ns of sclk falling, and the tester samples sdo on
# sclk rising with 10 ns of setup and hold.
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min -10.0 [get_ports sdo]

# asynchronous reset
# rst_n is released 50 ns or more away from any sclk or csn edge, so its
# recovery is replaced by a bound on the reset tree and its removal is not timed.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# frame clear
# frame_clear_n is csn through the delay cells. It is released a few ns after
# csn falls and well before the first sclk rise, so the recovery of the frame
# counters is replaced by a bound from csn and their removal is not timed.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports csn] \
  -through [get_pins {delay[3].stage/X}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports csn] \
  -through [get_pins {delay[3].stage/X}] -to [all_registers -async_pins]

# make delay chain
# The enables and selects drive the level shifter, the mux gates and the
# attenuators, not registers. The make lags the decode through the delay cells
# on purpose, and the ctrl bench measures that race on transistors, so these
# outputs only get a bound.
set_max_delay 10.0 -to [get_ports {en en_a en_b sel_a[*] sel_b[*] att_en[*]}]
