# Slack at each corner, unrouted nets and the outline, after the final report
# The stock report gives only the worst slack over both corners, so we add
# each corner's own worst setup and hold slack to the metrics and a report.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts $report "corner $corner setup_ws $setup hold_ws $hold"
}

# Unrouted nets
# A net with two or more pins and no wire counts, as in designIsRouted.
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts $report "unrouted [$net getName]"
  }
}
utl::metric_int "route__unrouted_nets" $unrouted
puts $report "unrouted_nets $unrouted"

# Outline
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  set width [expr {double([$box dx]) / $micron}]
  set height [expr {double([$box dy]) / $micron}]
  utl::metric_float "design__${name}__width" $width
  utl::metric_float "design__${name}__height" $height
  puts $report "$name $width $height"
}

close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corners.rpt
}
