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
# pin pair, so the edges are gathered by pin pair first
foreach instance [get_cells *] {
  set instance_name [get_full_name $instance]
  set pairs {}
  set edges [dict create]
  foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
    set from [$edge from_pin]
    set to [$edge to_pin]
    if {[$from net] eq "NULL" || [$to net] eq "NULL"} {
      continue
    }
    set pair "[get_name $from] [get_name $to]"
    if {![dict exists $edges $pair]} {
      lappend pairs [list $from $to $pair]
    }
    dict lappend edges $pair $edge
  }

  # a group that constants disable is not timed: a pair with none left is named once, and the
  # groups dropped from a live pair are named before its reports, which still print them
  foreach entry $pairs {
    lassign $entry from to pair
    set live 0
    set dropped {}
    foreach edge [dict get $edges $pair] {
      if {[$edge is_disabled_constant]} {
        lappend dropped $edge
      } else {
        incr live
      }
    }
    if {!$live} {
      puts "@constant $instance_name $pair"
      continue
    }
    foreach edge $dropped {
      puts "@dropped $instance_name $pair [$edge sense] [$edge role]"
    }
    foreach delay {max min} {
      puts "@dcalc $instance_name $pair $delay"
      report_dcalc -from $from -to $to -$delay -digits 6
    }
  }
}
puts "@end"
exit 0
