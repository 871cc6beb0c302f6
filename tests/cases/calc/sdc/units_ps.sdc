# units_ns.sdc in ps and fF
create_clock -name c -period 2500 -waveform {250 1500}
set_input_delay 125 -clock c [get_ports a]
set_input_delay 300 -clock c -clock_fall [get_ports b]
set_output_delay 70 -clock c [get_ports {y z}]
set_input_transition 42.5 [get_ports {a b}]
set_load 3.4 [get_ports y]
set_load 1.1 -wire_load [get_ports y]
set_load 1.7 [get_nets n]
