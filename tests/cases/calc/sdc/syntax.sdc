# Tcl forms as OpenSTA reads them, on small.v; written for test_sdc.py
create_clock -name clk -period 1e1 \
    -waveform {0 5E0}   ;# virtual, no port
set_input_delay 2.5e-1 -clock clk [get_ports a]; set_input_delay 0.5 -clock "clk" -rise [get_ports "b"]
set_output_delay -1e-1 -c {clk} [list y [get_ports z]]
set_input_transition .04 {{a[0]} b}
set_input_transition 0.06 -fa [get_ports {a[1]}]

set_load 1.5e-3 [get_nets [list n]]
set_load 2e-3 -wire [get_ports {y z}]
set_load +1e-3 -pin_load "y"
get_pins u2/*
