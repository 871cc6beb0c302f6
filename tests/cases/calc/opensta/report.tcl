# Every endpoint's worst and best path by edge, with its required time and slack or marked
# unconstrained, and report_dcalc of every instance arc, for the calculator's reference cases.
#
#   SOURCESLEW_LIBERTY=lib SOURCESLEW_NETLIST=case.v SOURCESLEW_TOP=top SOURCESLEW_SDC=case.sdc \
#     sta -no_init -no_splash -exit report.tcl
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

puts "@units"
report_units

foreach port [all_outputs] {
  set name [get_full_name $port]
  foreach delay {max min} {
    foreach edge {rise fall} {
      puts "@path $name $edge $delay"
      report_checks -path_delay $delay -${edge}_to $port -fields {slew cap input_pins} -digits 6 -unconstrained
    }
  }
}

# get_timing_edges gives a list for each instance with an edge for each timing group, and
# report_dcalc reports every group of a pin pair, so each pair is reported once, after its groups in
# the order that report_dcalc prints them, each with its when (cond) last
foreach instance [get_cells *] {
  set done {}
  foreach arc [concat {*}[get_timing_edges -of_objects $instance]] {
    set from [$arc from_pin]
    set to [$arc to_pin]
    set pair "[get_name $from] [get_name $to]"
    if {[lsearch -exact $done $pair] >= 0} {
      continue
    }
    lappend done $pair
    foreach edge [concat {*}[get_timing_edges -from $from -to $to]] {
      puts "@group [get_full_name $instance] $pair [$edge sense] [$edge cond]"
    }
    foreach delay {max min} {
      puts "@dcalc [get_full_name $instance] $pair $delay"
      report_dcalc -from $from -to $to -$delay -digits 6
    }
  }
}
puts "@end"
exit 0
