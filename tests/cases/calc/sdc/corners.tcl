# OpenSTA's reading of corners.sdc on small.v, printed for test_sdc.py. Run from this folder:
#   sta -no_init -no_splash -exit corners.tcl > corners_report.txt
# It also writes the constraints as OpenSTA holds them into corners_written.sdc.
read_liberty ../../../../lib/sample/sourceslew_hd_sample_tt_025C_1v80.lib
read_verilog small.v
link_design small
read_sdc corners.sdc
write_sdc -digits 6 -no_timestamp corners_written.sdc
report_units
foreach delay {max min} {
  foreach edge {rise fall} {
    foreach port {{a[0]} {a[1]} b} {
      puts "@path $delay $edge $port"
      report_checks -path_delay $delay -${edge}_from [get_ports $port] -fields {slew} -digits 6
    }
  }
}
foreach net {y z n} {
  puts "@net $net"
  report_net -digits 6 $net
}
puts "@end"
