current_design trim_reg

# CLOCKS
create_clock -name sclk -period 1000 [get_ports sclk]

# sle is modelled as a clock of the sclk period that rises half a period after sclk. A word is
# loaded at least half an sclk period after its last rising sclk, so shift_q to held_q gets
# exactly that for setup. Hold is checked against the next rising sclk, because sclk stays
# still until sle has fallen.
create_clock -name sle -period 1000 -waveform {500 750} [get_ports sle]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# sdi changes on falling sclk and is sampled on the rising edge
set_input_delay -clock sclk -clock_fall -max 100 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdi]

# rst_n is asynchronous to both clocks. Its release must reach every register within half an
# sclk period, ahead of the first rising sclk, and it has no removal check.
set_input_delay -clock sclk 0 [get_ports rst_n]
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
set_load 0.01 [all_outputs]

# sdo is read just ahead of the next rising sclk
set_output_delay -clock sclk -max 100 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# code and test_en switch the bias DAC, which settles over microseconds
set_output_delay -clock sle -max 250 [get_ports {code[*] test_en}]
set_output_delay -clock sle -min 0 [get_ports {code[*] test_en}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
