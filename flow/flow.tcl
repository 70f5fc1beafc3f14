#!/usr/bin/env tclsh
# duidac_logic through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set log_file [file join $work flow.log]

if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
  puts stderr "flow: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
  exit 1
}

# Start from an empty work folder, so that make reuses nothing from an earlier run
file delete -force $work
file mkdir [file join $work home]

# Keep the flow's tools off HOME and the user's runtime folder, and give Yosys a short TMPDIR (abc
# hangs under a long one)
set ::env(HOME) [file join $work home]
set ::env(XDG_RUNTIME_DIR) [file join $work home runtime]
file mkdir $::env(XDG_RUNTIME_DIR)
file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700
set ::env(TMPDIR) /tmp
set ::env(WORK_HOME) $work
set ::env(FLOW_VARIANT) base

# Run the flow to its final stage, printing each step as it starts
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base finish]
puts "flow: started, log in $log_file"
set started [clock milliseconds]
set log [open $log_file w]
set pipe [open "|$command 2>@1" r]
while {[gets $pipe line] >= 0} {
  puts $log $line
  if {[regexp {^Running \S+, stage (\S+)} $line -> step]
      || [regexp {scripts/synth\.sh \S+ \S+/(1_\w+)\.log} $line -> step]} {
    puts "flow: $step"
  }
}
set failed [catch {close $pipe} message]
close $log
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

if {$failed} {
  puts stderr "flow: failed after $seconds s ($message); see $log_file"
  exit 1
}
puts "flow: done in $seconds s wall"
