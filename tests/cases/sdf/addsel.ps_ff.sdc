# units of the library read first: ps and fF, for the copy of a written library made by sourceslew rescale
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports {a[*] b[*] c[*] s}]
set_output_delay 0 -clock virtual [get_ports {y[*] carry}]
set_input_transition 50 [get_ports {a[*] b[*] c[*] s}]
set_load 5 [get_ports {y[*] carry}]
