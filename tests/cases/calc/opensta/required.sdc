# units of the library read first: ns and pF
create_clock -name virtual -period 10 -waveform {0 4}
set_input_delay 1 -clock virtual [get_ports a]
set_input_delay 0.5 -clock virtual -clock_fall [get_ports b]
set_input_delay 0.2 -clock virtual -clock_fall [get_ports c]
set_output_delay 2 -clock virtual [get_ports y1]
set_output_delay -max -rise 3 -clock virtual [get_ports y2]
set_output_delay -max -fall 2.5 -clock virtual [get_ports y2]
set_output_delay -min -1 -clock virtual [get_ports y2]
set_output_delay 1.5 -clock virtual -clock_fall [get_ports y3]
set_output_delay -max 3.9 -clock virtual -clock_fall [get_ports y4]
set_input_transition 0.04 [get_ports {a b}]
set_input_transition -rise 0.06 [get_ports c]
set_load 0.01 [get_ports {y1 y2 y3 y4 y5}]
