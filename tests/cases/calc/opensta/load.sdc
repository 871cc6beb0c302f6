# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_input_delay 0.05 -clock virtual [get_ports b]
set_output_delay 0 -clock virtual [get_ports {x y1 y2}]
set_input_transition 0.06 [get_ports a]
set_input_transition -rise 0.02 [get_ports b]
set_input_transition -fall 0.3 [get_ports b]
set_load -pin_load 0.004 [get_ports x]
set_load -wire_load 0.002 [get_ports x]
set_load 0.0099066 [get_ports y1]
set_load -max 0.06 [get_ports y2]
set_load -min 0.02 [get_ports y2]
