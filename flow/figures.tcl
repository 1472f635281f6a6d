# routed figures
set figures [file join $::env(REPORTS_DIR) figures.rpt]
close [open $figures w]

proc section { file title } {
  set out [open $file a]
  puts $out "== $title"
  close $out
}

set out [open $figures a]
puts $out "== units"
puts $out "time [sta::unit_scale_suffix time]"
close $out

# the worst path of each clock at each corner
foreach corner $::env(CORNERS) {
  section $figures "setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $figures
  section $figures "hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $figures
}

# endpoints that no clock or bound reaches, which check_setup prints as a warning and a list
set listing [file join $::env(REPORTS_DIR) unconstrained.rpt]
check_setup -verbose -unconstrained_endpoints > $listing
set stream [open $listing]
set lines [split [read $stream] "\n"]
close $stream
set count 0
set endpoints {}
set header {^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$}
foreach line $lines {
  set line [string trim $line]
  if { $line ne "" && ![regexp $header $line -> count] } {
    lappend endpoints $line
  }
}
set out [open $figures a]
puts $out "== unconstrained"
puts $out "count $count"
foreach endpoint $endpoints {
  puts $out "endpoint $endpoint"
}
close $out

# every clock at its constrained rate with the default activity
section $figures "power slow"
report_power -scene slow >> $figures

# cells without fill and well taps
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set die [$block getDieArea]
set die_area [expr { double([$die dx]) * [$die dy] / $micron / $micron }]

# signal nets with two pins or more and no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}

set antenna [check_antennas]

set out [open $figures a]
puts $out "== layout"
puts $out "cells $cells"
puts $out [format "cell_area_um2 %.1f" $cell_area]
puts $out [format "die_area_um2 %.1f" $die_area]
puts $out "unrouted_nets $unrouted"
puts $out "antenna_nets $antenna"
close $out
