read_db $::env(ODB)

# the detailed router's own rule checker, counted from its report
drt::check_drc -output_file $::env(DRC_REPORT)

set antenna [check_antennas -report_file $::env(ANTENNA_REPORT)]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

set result [open $::env(RESULT) w]
puts $result "antenna $antenna"
puts $result "unrouted $unrouted"
close $result
