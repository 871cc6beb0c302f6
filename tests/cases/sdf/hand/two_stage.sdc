# units of the library read first: ns and pF
create_clock -name virtual -period 100
set_input_delay 0.1 -clock virtual [get_ports a]
set_input_delay 0 -clock virtual [get_ports b]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.05 [get_ports {a b}]
set_load 0.005 [get_ports y]
