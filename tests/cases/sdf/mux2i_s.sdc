# units of the library read first: ns and pF
# S rises late and falls early, so that one IOPATH for both of its edges would move the arrival at y
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports {a0 a1}]
set_input_delay 0.5 -rise -clock virtual [get_ports s]
set_input_delay 0 -fall -clock virtual [get_ports s]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.05 [get_ports {a0 a1 s}]
set_load 0.005 [get_ports y]
