# Sign-off timing of the routed duidac_logic, one corner a process

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 duidac_logic base]
set libs [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Time one corner: the process's own job when FLOW_CORNER is set
proc time_corner {corner lib} {
  global root results

  read_liberty $lib
  read_db [file join $results 6_final.odb]
  read_sdc [file join $root flow constraint.sdc]
  read_spef [file join $results 6_final.spef]
  set_propagated_clock [all_clocks]

  # Apply the sign-off derates whatever the SDC holds
  set_timing_derate -early 0.95 -cell_delay
  set_timing_derate -early 0.95 -net_delay
  set_timing_derate -late 1.05 -cell_delay
  set_timing_derate -late 1.05 -net_delay

  # Refuse a design with unclocked registers or unconstrained endpoints
  if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
  }

  report_design_area
  report_checks -path_delay max -group_path_count 1 -format end
  report_checks -path_delay min -group_path_count 1 -format end
  report_checks -path_delay max
  report_checks -path_delay min

  # Setup includes the reset's recovery check, hold its removal check
  set setup [worst_slack -max]
  set hold [worst_slack -min]
  if {$setup > 1e6 || $hold > 1e6} {
    error "no timed path at the $corner corner"
  }
  puts [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}

# Read the detailed router's final violation count from its metrics
proc route_violations {} {
  global work
  package require json
  set path [file join $work logs ihp-sg13g2 duidac_logic base 5_2_route.json]
  set handle [open $path]
  set metrics [json::json2dict [read $handle]]
  close $handle
  if {![dict exists $metrics detailedroute__route__drc_errors]} {
    error "$path has no detailedroute__route__drc_errors"
  }
  return [dict get $metrics detailedroute__route__drc_errors]
}

if {[info exists ::env(FLOW_CORNER)]} {
  time_corner $::env(FLOW_CORNER) [file join $libs [dict get $corners $::env(FLOW_CORNER)]]
  exit 0
}

# Run each corner in its own openroad process, keeping its log
set lines {}
dict for {corner lib} $corners {
  puts "report: $corner corner"
  set log [file join $work sta_$corner.log]
  set ::env(FLOW_CORNER) $corner
  if {[catch {exec openroad -exit -no_init [info script] > $log 2>@1} message]} {
    puts stderr "report: the $corner corner failed ($message); see $log"
    exit 1
  }
  set handle [open $log]
  set text [read $handle]
  close $handle
  if {![regexp -line "^corner $corner setup (\\S+) hold (\\S+)$" $text -> setup hold]} {
    puts stderr "report: no slack line in $log"
    exit 1
  }
  puts "report: $corner setup $setup ns, hold $hold ns"
  lappend lines "setup_slack_${corner}_ns = $setup" "hold_slack_${corner}_ns = $hold"
}
unset ::env(FLOW_CORNER)

if {[catch {route_violations} count]} {
  puts stderr "report: $count"
  exit 1
}
puts "report: $count violations after detailed routing"
lappend lines "route_violations = $count"

set handle [open [file join $work timing.txt] w]
puts $handle [join $lines \n]
close $handle
puts "report: [file join $work timing.txt] written"
