current_design elacas_ctrl
create_clock -name phi1 -period 100.0000 -waveform {0.0000 47.5000} [get_ports {phi1}]
set_input_delay 2.5000 -clock [get_clocks {phi1}] -clock_fall -add_delay [get_ports {phi2}]
set_output_delay 47.5000 -clock [get_clocks {phi1}] -max -add_delay [get_ports {s_in}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
