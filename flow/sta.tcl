read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# routed parasitics at this corner's RC extreme
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

if { ![check_setup -verbose] } {
  error "constraints leave ports or endpoints unchecked"
}

# worst slack of each check, in ns
set worst [dict create]
foreach min_max {max min} {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 100000 \
    -endpoint_path_count 1 -unique_paths_to_endpoint]
  foreach end $ends {
    set check [string map {" " _} [$end check_role]]
    set slack [expr {[$end slack] * 1e9}]
    if { ![dict exists $worst $check] || $slack < [dict get $worst $check] } {
      dict set worst $check $slack
    }
  }
}

set report [open $::env(RESULT) w]
foreach check {setup hold recovery removal output_setup output_hold} {
  if { ![dict exists $worst $check] } {
    error "no $check check was timed"
  }
  puts $report [format "%s %.4f" $check [dict get $worst $check]]
}
close $report
