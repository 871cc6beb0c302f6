# units of the library read first: ps and fF
create_clock -name virtual -period 10000
set_input_delay 1000 -clock virtual [get_ports a]
set_input_delay 0 -clock virtual [get_ports b]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 40 [get_ports a]
set_input_transition 900 [get_ports b]
set_load 55 [get_ports y]
