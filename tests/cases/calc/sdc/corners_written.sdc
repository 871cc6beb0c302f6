###############################################################################
# Created by write_sdc
###############################################################################
current_design small
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name c -period 10.000000 -waveform {1.000000 6.000000} 
set_input_delay 2.000000 -clock [get_clocks {c}] -rise -min -add_delay [get_ports {a[0]}]
set_input_delay 2.000000 -clock [get_clocks {c}] -rise -max -add_delay [get_ports {a[0]}]
set_input_delay 1.000000 -clock [get_clocks {c}] -fall -min -add_delay [get_ports {a[0]}]
set_input_delay 3.000000 -clock [get_clocks {c}] -fall -max -add_delay [get_ports {a[0]}]
set_input_delay 0.700000 -clock [get_clocks {c}] -clock_fall -rise -min -add_delay [get_ports {a[1]}]
set_input_delay 0.700000 -clock [get_clocks {c}] -clock_fall -rise -max -add_delay [get_ports {a[1]}]
set_input_delay 0.100000 -clock [get_clocks {c}] -min -add_delay [get_ports {b}]
set_input_delay 0.400000 -clock [get_clocks {c}] -max -add_delay [get_ports {b}]
set_output_delay 0.600000 -clock [get_clocks {c}] -rise -min -add_delay [get_ports {y}]
set_output_delay 0.300000 -clock [get_clocks {c}] -rise -max -add_delay [get_ports {y}]
set_output_delay 0.300000 -clock [get_clocks {c}] -fall -min -add_delay [get_ports {y}]
set_output_delay 0.300000 -clock [get_clocks {c}] -fall -max -add_delay [get_ports {y}]
set_output_delay 0.000000 -clock [get_clocks {c}] -add_delay [get_ports {z}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load -min 0.001000 [get_ports {y}]
set_load -pin_load -max 0.004000 [get_ports {y}]
set_load -wire_load 0.002000 [get_ports {y}]
set_load -pin_load -rise 0.005000 [get_ports {z}]
set_load -pin_load -fall 0.003000 [get_ports {z}]
set_load  -min 0.007000 [get_nets {n}]
set_load  -max 0.006000 [get_nets {n}]
set_input_transition 0.050000 [get_ports {a[1]}]
set_input_transition 0.050000 [get_ports {a[0]}]
set_input_transition 0.050000 [get_ports {y}]
set_input_transition 0.050000 [get_ports {z}]
###############################################################################
# Design Rules
###############################################################################
