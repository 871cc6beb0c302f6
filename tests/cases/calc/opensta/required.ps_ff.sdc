# units of the library read first: ps and fF
create_clock -name virtual -period 10000 -waveform {0 4000}
set_input_delay 1000 -clock virtual [get_ports a]
set_input_delay 500 -clock virtual -clock_fall [get_ports b]
set_input_delay 200 -clock virtual -clock_fall [get_ports c]
set_output_delay 2000 -clock virtual [get_ports y1]
set_output_delay -max -rise 3000 -clock virtual [get_ports y2]
set_output_delay -max -fall 2500 -clock virtual [get_ports y2]
set_output_delay -min -1000 -clock virtual [get_ports y2]
set_output_delay 1500 -clock virtual -clock_fall [get_ports y3]
set_output_delay -max 3900 -clock virtual -clock_fall [get_ports y4]
set_input_transition 40 [get_ports {a b}]
set_input_transition -rise 60 [get_ports c]
set_load 10 [get_ports {y1 y2 y3 y4 y5}]
