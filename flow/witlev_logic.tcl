#!/usr/bin/env tclsh
# witlev_logic through the stock OpenROAD flow on sky130hd
#   tclsh flow/witlev_logic.tcl [WORK_FOLDER]      run the flow, by default into build/flow
#   tclsh flow/witlev_logic.tcl -reports FOLDER    figures of a finished run's reports

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
  puts stderr "witlev_logic flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} { fail "no report $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# name = number lines that final_report.tcl writes
proc read_figures {reports} {
  set path [file join $reports witlev_logic_figures.rpt]
  set figures {}
  foreach line [split [string trim [read_text $path]] \n] {
    if {![regexp {^(\w+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
      fail "unreadable line '$line' in $path"
    }
    dict set figures $name $value
  }
  foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
                antenna_nets unrouted_nets die_area_um2 core_area_um2 cells} {
    if {![dict exists $figures $name]} { fail "no $name in $path" }
  }

  # OpenSTA gives a huge slack where no path is timed
  foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
    if {abs([dict get $figures $name]) > 1e3} { fail "$name reads [dict get $figures $name], so no path was timed" }
  }
  return $figures
}

# Detailed routing writes a type, sources and a box for each violation left,
# and an empty file when none is.
proc count_drc {reports} {
  set path [file join $reports 5_route_drc.rpt]
  set count 0
  foreach line [split [read_text $path] \n] {
    if {[regexp {^violation type:} $line]} {
      incr count
    } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox = )} $line]} {
      fail "unreadable line '$line' in $path"
    }
  }
  return $count
}

proc print_figures {reports {seconds ""}} {
  set figures [read_figures $reports]
  set drc [count_drc $reports]
  set setup [expr {min([dict get $figures setup_slack_slow_ns], [dict get $figures setup_slack_fast_ns])}]
  set hold [expr {min([dict get $figures hold_slack_slow_ns], [dict get $figures hold_slack_fast_ns])}]
  set violations [expr {$drc + [dict get $figures antenna_nets] + [dict get $figures unrouted_nets]}]

  puts "setup_slack_ns = [format %.4f $setup]"
  puts "hold_slack_ns = [format %.4f $hold]"
  puts "violations = $violations"
  puts "drc_violations = $drc"
  dict for {name value} $figures { puts "$name = $value" }
  if {$seconds ne ""} { puts "flow_seconds = [format %.0f $seconds]" }
}

if {[lindex $argv 0] eq "-reports"} {
  if {[llength $argv] != 2} { fail "-reports takes one folder" }
  print_figures [lindex $argv 1]
  exit 0
}

set work [file normalize [lindex [concat $argv [list [file join $root build flow]]] 0]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

# fresh run, log in the work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set start [clock milliseconds]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores finish >& $log}]} {
  fail "the flow stopped, see $log"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

print_figures [file join $work reports sky130hd witlev_logic base] $seconds
