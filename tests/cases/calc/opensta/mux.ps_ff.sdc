# units of the library read first: ps and fF
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports {a0 a1}]
set_input_delay -rise 800 -clock virtual [get_ports s]
set_input_delay -fall 200 -clock virtual [get_ports s]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 80 [get_ports a0]
set_input_transition 150 [get_ports a1]
set_input_transition 100 [get_ports s]
set_load 12 [get_nets m]
set_load 20 [get_ports y]
