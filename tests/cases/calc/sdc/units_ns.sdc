# units_ps.sdc in ns and pF
create_clock -name c -period 2.5 -waveform {0.25 1.5}
set_input_delay 0.125 -clock c [get_ports a]
set_input_delay 0.3 -clock c -clock_fall [get_ports b]
set_output_delay 0.07 -clock c [get_ports {y z}]
set_input_transition 0.0425 [get_ports {a b}]
set_load 0.0034 [get_ports y]
set_load 0.0011 -wire_load [get_ports y]
set_load 1.7e-3 [get_nets n]
