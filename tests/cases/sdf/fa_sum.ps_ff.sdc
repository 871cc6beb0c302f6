# units of the library read first: ps and fF
# A rises late and falls early, so that one IOPATH for both of its edges to SUM would move the arrival at y
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [get_ports {b cin}]
set_input_delay 500 -rise -clock virtual [get_ports a]
set_input_delay 0 -fall -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports {cout y}]
set_input_transition 50 [get_ports {a b cin}]
set_load 5 [get_ports {cout y}]
