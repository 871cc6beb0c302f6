# units of the library read first: ps and fF
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports a]
set_input_delay 50 -clock virtual [get_ports b]
set_output_delay 0 -clock virtual [get_ports {x y1 y2}]
set_input_transition 60 [get_ports a]
set_input_transition -rise 20 [get_ports b]
set_input_transition -fall 300 [get_ports b]
set_load -pin_load 4 [get_ports x]
set_load -wire_load 2 [get_ports x]
set_load 9.9066 [get_ports y1]
set_load -max 60 [get_ports y2]
set_load -min 20 [get_ports y2]
