# The TE_B to Z arcs of ebufn_2 as OpenSTA times them, with an inv_1 after Z.
#
#   sta -no_init -no_splash -exit tests/cases/calc/ebufn_inv.tcl > tests/cases/calc/ebufn_inv.sta
#
# run from the top of the repository; the calculator's tests read the output.

set here [file dirname [info script]]
read_liberty [file join $here .. .. .. lib sourceslew_hd_tt_025C_1v80.lib]
read_verilog [file join $here ebufn_inv.v]
link_design ebufn_inv
read_sdc [file join $here ebufn_inv.sdc]
report_units

foreach delay {max min} {
  puts "@dcalc $delay"
  report_dcalc -from u1/TE_B -to u1/Z -$delay -digits 6
}

# each endpoint edge from any start, as the calculator reports it
foreach delay {max min} {
  foreach to {rise fall} {
    puts "@path $delay any $to"
    report_checks -path_delay $delay -${to}_to [get_ports y] -fields {slew cap input_pins} -digits 6
  }
}

# each TE_B edge to each y edge through Z
foreach delay {max min} {
  foreach from {rise fall} {
    foreach to {rise fall} {
      puts "@path $delay $from $to"
      report_checks -path_delay $delay -${from}_from [get_ports te_b] -through [get_pins u1/Z] \
        -${to}_to [get_ports y] -fields {slew cap input_pins} -digits 6
    }
  }
}
puts "@end"
