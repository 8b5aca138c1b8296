current_design trim_reg

# CLOCKS
create_clock -name sclk -period 1000 [get_ports sclk]

# sle clocks the held register and rises only while sclk is low, from half a period after the
# last rising sclk up to 250 ns before the next one, and stays high at least 250 ns. Setup from
# sclk takes its earliest edge, and the hold uncertainty moves it to its latest.
create_clock -name sle -period 1000 -waveform {500 750} [get_ports sle]
set_clock_uncertainty -hold 250 -from [get_clocks sclk] -to [get_clocks sle]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# sdi settles 400 ns before the rising sclk and holds 100 ns after it
set_input_delay -clock sclk -max 600 [get_ports sdi]
set_input_delay -clock sclk -min 100 [get_ports sdi]

# rst_n is released between 100 ns after one rising sclk and 500 ns before the next, which
# gives the recovery and removal checks of the shift register.
set_input_delay -clock sclk -max 500 [get_ports rst_n]
set_input_delay -clock sclk -min 100 [get_ports rst_n]

# The first sle comes at least one sclk period after the release, so the recovery check of the
# held register is moved to the next sle edge and its removal check is left where it was.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks sle]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks sle]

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
