# Link a mapped netlist against one library and report its worst and best path.
#
#   SOURCESLEW_LIBERTY=lib SOURCESLEW_NETLIST=mapped.v SOURCESLEW_TOP=top SOURCESLEW_SDC=top.sdc \
#     sta -no_init -no_splash -exit mapping.tcl
#
# OpenSTA prints its own "Warning ..." and "Error ..." lines; the caller refuses any of them.

foreach name {SOURCESLEW_LIBERTY SOURCESLEW_NETLIST SOURCESLEW_TOP SOURCESLEW_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

if {[catch {
  read_liberty $::env(SOURCESLEW_LIBERTY)
  read_verilog $::env(SOURCESLEW_NETLIST)
  link_design $::env(SOURCESLEW_TOP)
  read_sdc $::env(SOURCESLEW_SDC)
} message]} {
  regsub {^Error: } $message {} message
  puts "Error: $message"
  exit 1
}

report_units
foreach delay {max min} {
  puts "@report $delay"
  report_checks -path_delay $delay -format full -digits 4
}
puts "@end"
exit 0
