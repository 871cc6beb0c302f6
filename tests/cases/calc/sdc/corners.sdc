# corners of OpenSTA's reading that corners.tcl prints; units of the sample library (ns, pF)
create_clock -name c -period 10 -waveform {1 6}

# a later narrowed command keeps the other edges and passes
set_input_delay 1 -clock c [get_ports {a[0]}]
set_input_delay 2 -clock c -rise [get_ports {a[0]}]
set_input_delay 3 -clock c -max -fall [get_ports {a[0]}]

# another clock edge replaces every earlier delay of the port
set_input_delay 0.5 -clock c [get_ports {a[1]}]
set_input_delay 0.7 -clock c -clock_fall -rise [get_ports {a[1]}]

# -add_delay keeps the larger max and the smaller min
set_input_delay 0.2 -clock c [get_ports b]
set_input_delay 0.4 -clock c -add_delay -max [get_ports b]
set_input_delay 0.1 -clock c -add_delay -min [get_ports b]
set_input_delay 0.3 -clock c -add_delay -rise [get_ports b]

set_output_delay 0.3 -clock c [get_ports y]
set_output_delay 0.6 -clock c -min -rise [get_ports y]
set_output_delay 0 -clock c [get_ports z]

set_input_transition 0.05 [get_ports *]
set_input_transition 0.08 -rise -max [get_ports b]
set_input_transition 0.02 -fall [get_ports b]

# pin and wire load of a port add up; with both flags only the pin load is set
set_load 0.001 [get_ports y]
set_load 0.002 -wire_load [get_ports y]
set_load 0.004 -pin_load -max [get_ports y]
set_load 0.003 -pin_load -wire_load [get_ports z]
set_load 0.005 -rise [get_ports z]
set_load 0.006 [get_nets n]
set_load 0.007 -min [get_nets n]
