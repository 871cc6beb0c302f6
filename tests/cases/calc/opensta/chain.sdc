# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.005 [get_ports a]
set_load 0.0025 [get_nets n1]
set_load 0.03 [get_nets n3]
set_load 0.7 [get_ports y]
