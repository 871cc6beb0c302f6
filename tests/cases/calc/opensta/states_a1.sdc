# units of the library read first: ns and pF
create_clock -name virtual -period 10
set_input_delay 0.2 -clock virtual [get_ports {a1 a2}]
set_input_delay 0.1 -clock virtual [get_ports b1]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.1 [get_ports {a1 a2}]
set_input_transition 0.04 [get_ports b1]
set_case_analysis 1 [get_ports a1]
set_load 0.003 [get_nets n2]
set_load 0.004 [get_ports y]
