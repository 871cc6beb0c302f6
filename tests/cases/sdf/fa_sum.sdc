# units of the library read first: ns and pF
# A rises late and falls early, so that one IOPATH for both of its edges to SUM would move the arrival at y
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports {b cin}]
set_input_delay 0.5 -rise -clock virtual [get_ports a]
set_input_delay 0 -fall -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports {cout y}]
set_input_transition 0.05 [get_ports {a b cin}]
set_load 0.005 [get_ports {cout y}]
