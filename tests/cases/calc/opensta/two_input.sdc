# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 1 -clock virtual [get_ports a]
set_input_delay 0 -clock virtual [get_ports b]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.04 [get_ports a]
set_input_transition 0.9 [get_ports b]
set_load 0.055 [get_ports y]
