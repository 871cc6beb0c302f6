# units of the library read first: ps and fF
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 5 [get_ports a]
set_load 2.5 [get_nets n1]
set_load 30 [get_nets n3]
set_load 700 [get_ports y]
