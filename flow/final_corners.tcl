# ----------------------------------------------------------------------------
# final_corners.tcl   Final timing of each corner, power in lock
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Timing, one report a corner
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  set out [open $report w]
  puts $out "corner $corner"
  set scene [sta::find_scene $corner]
  puts $out "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $out "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  close $out
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $report
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $report
}

# ----------------------------------------------------------------------------
# Power in lock
# ----------------------------------------------------------------------------

# fb runs at 48 MHz in lock and mon at 72 MHz in the 576 MHz mode. The
# clocks are redefined at those rates for power only, after every slack above.
create_clock -name fb  -period 20.833 [get_ports fb]
create_clock -name mon -period 13.889 [get_ports mon]
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/6_power.rpt
set out [open $report w]
puts $out "power in lock: ref_clk 48 MHz, fb 48 MHz, mon 72 MHz, default activity"
close $out
foreach corner $::env(CORNERS) {
  set out [open $report a]
  puts $out "corner $corner"
  close $out
  report_power -scene $corner -digits 6 >> $report
}

# ----------------------------------------------------------------------------
# Cells and area, fillers excluded
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set out [open $::env(REPORTS_DIR)/6_finish_cells.rpt w]
puts $out "cells $cells"
puts $out "area_um2 [format %.2f $area]"
close $out
