# units of the library read first: ns and pF for the written libraries
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports {a en_n}]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.05 [get_ports {a en_n}]
set_load 0.005 [get_ports y]
