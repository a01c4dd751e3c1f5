# Every path of the Gray-code count from fb into ref's synchroniser, timed by its max delay of
# one fb period, one line an endpoint at its worst corner, into the final reports.
# The flow sources it after its final report (POST_FINAL_REPORT_TCL).

set endpoints [get_pins -quiet fb_gray_meta_sync*/D]
if {[llength $endpoints] == 0} {
  error "gray: no D pin of fb_gray_meta_sync in the routed netlist"
}

set paths [find_timing_paths -path_delay max -to $endpoints \
  -group_path_count [expr {4 * [llength $endpoints]}] -endpoint_path_count 1]

set report [open $::env(REPORTS_DIR)/6_gray.rpt w]
puts $report "gray endpoints = [llength $endpoints]"
foreach path $paths {
  set pin [get_full_name [get_property $path endpoint]]
  puts $report "endpoint $pin slack [format %.4f [get_property $path slack]]"
}
close $report
