#!/usr/bin/env tclsh
# culsbpll_ctrl through the stock ORFS flow into build/flow, then its final slack and router figures

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { fail "missing $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Worst slack of one report_checks section
# The section holds the worst path of each path group over both corners, so its smallest slack
# is the worst of the design. A VIOLATED path that reads -0.00 at two decimals fails the read
# rather than pass as zero.
proc worst_slack {text delay} {
  set heading "finish report_checks -path_delay $delay\n"
  set start [string first $heading $text]
  if {$start < 0} { fail "no report_checks -path_delay $delay in the final report" }
  set body [string range $text [expr {$start + [string length $heading]}] end]
  set end [string first "\nfinish " $body]
  if {$end >= 0} { set body [string range $body 0 $end] }

  set worst ""
  set corner ""
  foreach line [split $body \n] {
    if {[regexp {^Corner: (\S+)} $line -> corner]} {
      if {$corner ni {slow fast}} { fail "path at unknown corner $corner" }
      continue
    }
    if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> slack verdict]} continue
    if {![string is double -strict $slack]} { fail "unreadable slack $slack" }
    if {$corner eq ""} { fail "slack $slack without a corner" }
    if {($verdict eq "VIOLATED") != ($slack < 0)} { fail "slack $slack marked $verdict" }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
    set corner ""
  }
  if {$worst eq ""} { fail "no slack under report_checks -path_delay $delay" }
  return $worst
}

# Worst slack of the Gray-code crossing, from flow/gray.tcl's report: a count of endpoints,
# then one line an endpoint. Every line must parse, and every endpoint must have its line.
proc gray_slack {text} {
  set lines [split [string trim $text] \n]
  if {![regexp {^gray endpoints = ([0-9]+)$} [lindex $lines 0] -> count] || $count == 0} {
    fail "the Gray report has no count of endpoints"
  }
  set worst ""
  set seen {}
  foreach line [lrange $lines 1 end] {
    if {![regexp {^endpoint (\S+) slack (\S+)$} $line -> pin slack]} {
      fail "unparsed line in the Gray report: $line"
    }
    if {![string is double -strict $slack]} { fail "unreadable Gray slack $slack" }
    if {$pin in $seen} { fail "Gray endpoint $pin twice" }
    lappend seen $pin
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {[llength $seen] != $count} {
    fail "the Gray report times [llength $seen] of its $count endpoints"
  }
  return $worst
}

# The router's count after its last iteration
proc route_violations {text} {
  set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} $text]
  if {![llength $counts]} { fail "no violation count in the route log" }
  return [lindex $counts end]
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set stage ihp-sg13g2/culsbpll_ctrl/base

if {[llength $argv] == 3} {
  # reports given: read them alone
  lassign $argv report route_log gray_report
} elseif {[llength $argv] == 0} {
  # Tools
  foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
  }
  if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
  if {![file isfile $env(FLOW_HOME)/platforms/ihp-sg13g2/config.mk]} {
    fail "no ihp-sg13g2 platform under $env(FLOW_HOME)"
  }

  # Flow
  # A fresh folder, so that no report of an earlier run is read. The ORFS make must not see
  # the variables of a make that called this script.
  file delete -force $work
  file mkdir $work
  cd $work
  foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($name) }
  set start [clock seconds]
  set command [list make -f $env(FLOW_HOME)/Makefile FLOW_HOME=$env(FLOW_HOME) \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2 finish]
  if {[catch {exec {*}$command >& make.log}]} {
    catch {exec tail -n 30 make.log} tail
    puts stderr $tail
    fail "the ORFS flow stopped, see build/flow/make.log"
  }
  puts "flow: ORFS finished in [expr {[clock seconds] - $start}] s"

  set report $work/reports/$stage/6_finish.rpt
  set route_log $work/logs/$stage/5_2_route.log
  set gray_report $work/reports/$stage/6_gray.rpt
} else {
  fail "usage: tclsh flow/flow.tcl \[FINAL_REPORT ROUTE_LOG GRAY_REPORT\]"
}

# Figures
set text [read_text $report]
set setup [worst_slack $text max]
set hold [worst_slack $text min]
foreach corner {slow fast} {
  if {![regexp "\nCorner: $corner\n" $text]} { fail "the final report has no $corner corner" }
}
set violations [route_violations [read_text $route_log]]
set gray [gray_slack [read_text $gray_report]]

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts "gray_slack_ns = $gray"
