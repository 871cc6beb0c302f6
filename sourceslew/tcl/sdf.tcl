# Read back the SDF of every case of one library for the SDF read-back study.
#
#   SOURCESLEW_LIBERTY=lib SOURCESLEW_CASES=cases.txt SOURCESLEW_DIGITS=9 \
#     sta -no_init -no_splash -exit sdf.tcl
#
# Each line of the cases file is a Tcl list: name, netlist, top, SDC, SDF. A case is linked on its own,
# which clears the constraints and annotations of the one before. OpenSTA prints its own "Warning ..."
# and "Error ..." lines; the caller refuses any of them.

foreach name {SOURCESLEW_LIBERTY SOURCESLEW_CASES SOURCESLEW_DIGITS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

if {[catch {read_liberty $::env(SOURCESLEW_LIBERTY)} message]} {
  regsub {^Error: } $message {} message
  puts "Error: $message"
  exit 1
}
puts "@units"
report_units

set stream [open $::env(SOURCESLEW_CASES)]
set cases [split [string trim [read $stream]] "\n"]
close $stream

foreach entry $cases {
  lassign $entry case netlist top sdc sdf
  puts "@case $case"
  if {[catch {
    read_verilog $netlist
    link_design $top
    read_sdc $sdc
  } message]} {
    regsub {^Error: } $message {} message
    puts "Error: $message"
    continue
  }
  puts "@read_sdf"
  if {[catch {read_sdf $sdf} message]} {
    regsub {^Error: } $message {} message
    puts "Error: $message"
    continue
  }
  puts "@annotated"
  report_annotated_delay -cell -report_unannotated
  foreach port [all_outputs] {
    foreach delay {max min} {
      foreach edge {rise fall} {
        puts "@arrival [get_full_name $port] $edge $delay"
        report_checks -path_delay $delay -${edge}_to $port -format full -fields {input_pin} \
          -digits $::env(SOURCESLEW_DIGITS) -unconstrained
      }
    }
  }
}
puts "@end"
exit 0
