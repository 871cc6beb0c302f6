# units of the library read first: ps and fF
# S rises late and falls early, so that one IOPATH for both of its edges would move the arrival at y
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [get_ports {a0 a1}]
set_input_delay 500 -rise -clock virtual [get_ports s]
set_input_delay 0 -fall -clock virtual [get_ports s]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 50 [get_ports {a0 a1 s}]
set_load 5 [get_ports y]
