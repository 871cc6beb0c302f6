# units of the library read first: ps and fF
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports a]
set_input_delay 300 -clock virtual [get_ports te_b]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 200 [get_ports a]
set_input_transition 30 [get_ports te_b]
set_load 10 [get_nets z]
set_load 4 [get_ports y]
