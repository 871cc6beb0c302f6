# units of the library read first: ns and pF
set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
