current_design trim_reg
create_clock -name sclk -period 1000.0000 [get_ports {sclk}]
set_propagated_clock [get_clocks {sclk}]
create_clock -name sle -period 1000.0000 -waveform {500.0000 750.0000} [get_ports {sle}]
set_propagated_clock [get_clocks {sle}]
set_input_delay 100.0000 -clock [get_clocks {sclk}] -clock_fall -max -add_delay [get_ports {sdi}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {sdi}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
