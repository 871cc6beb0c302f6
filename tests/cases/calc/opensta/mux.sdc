# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports {a0 a1}]
set_input_delay -rise 0.8 -clock virtual [get_ports s]
set_input_delay -fall 0.2 -clock virtual [get_ports s]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.08 [get_ports a0]
set_input_transition 0.15 [get_ports a1]
set_input_transition 0.1 [get_ports s]
set_load 0.012 [get_nets m]
set_load 0.02 [get_ports y]
