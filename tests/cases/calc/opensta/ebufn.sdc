# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_input_delay 0.3 -clock virtual [get_ports te_b]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.2 [get_ports a]
set_input_transition 0.03 [get_ports te_b]
set_load 0.01 [get_nets z]
set_load 0.004 [get_ports y]
