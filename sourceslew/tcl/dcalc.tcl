# report_dcalc of every timing arc of every instance, both passes, for the dcalc agreement study.
#
#   SOURCESLEW_LIBERTY=lib SOURCESLEW_NETLIST=case.v SOURCESLEW_TOP=case SOURCESLEW_SDC=case.sdc \
#     sta -no_init -no_splash -exit dcalc.tcl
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

# get_timing_edges gives an edge for each timing group, and report_dcalc reports every group of a
# pin pair, so the pairs are gathered first; the groups of a pair are listed in the order that
# report_dcalc prints them, each with whether constants disable it, the sense that the constants
# leave and its when (cond) last, since a condition may hold spaces
foreach instance [get_cells *] {
  set instance_name [get_full_name $instance]
  set pairs {}
  foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
    set from [$edge from_pin]
    set to [$edge to_pin]
    if {[$from net] eq "NULL" || [$to net] eq "NULL"} {
      continue
    }
    set pair "[get_name $from] [get_name $to]"
    if {[lsearch -exact -index 2 $pairs $pair] < 0} {
      lappend pairs [list $from $to $pair]
    }
  }
  foreach entry $pairs {
    lassign $entry from to pair
    foreach edge [concat {*}[get_timing_edges -from $from -to $to]] {
      puts "@group $instance_name $pair [$edge sense] [string map {{ } _} [$edge role]]\
        [$edge is_disabled_constant] [$edge sim_timing_sense] [$edge cond]"
    }
    foreach delay {max min} {
      puts "@dcalc $instance_name $pair $delay"
      report_dcalc -from $from -to $to -$delay -digits 6
    }
  }
}

# the latest and earliest arrival of each output port and edge
foreach port [all_outputs] {
  foreach delay {max min} {
    foreach edge {rise fall} {
      puts "@arrival [get_full_name $port] $edge $delay"
      report_checks -path_delay $delay -${edge}_to $port -format full -digits 6 -unconstrained
    }
  }
}
puts "@end"
exit 0
