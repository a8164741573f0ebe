# ----------------------------------------------------------------------------
# power.tcl   Power in lock from a simulated window's activity
# ----------------------------------------------------------------------------

foreach name {POWER_LIB POWER_RESULTS POWER_ACTIVITY POWER_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "error: $name is not set"
    exit 1
  }
}

read_liberty $::env(POWER_LIB)
read_db      $::env(POWER_RESULTS)/6_final.odb
read_sdc     $::env(POWER_RESULTS)/6_final.sdc
read_spef    $::env(POWER_RESULTS)/6_final.spef

# fb runs at 48 MHz in lock and mon at 72 MHz in the 576 MHz mode of the
# simulated window
create_clock -name fb  -period 20.833 [get_ports fb]
create_clock -name mon -period 13.889 [get_ports mon]
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Activity of every flip-flop output and data input
# ----------------------------------------------------------------------------

# The window comes from the RTL, whose names are not pins of the routed
# netlist. Each flop keeps its register's name with a suffix, so the
# activity is set on its Q pin, and the rest is propagated through the gates.
set table [dict create]
set in [open $::env(POWER_ACTIVITY)]
while { [gets $in line] >= 0 } {
  lassign $line name density duty
  dict set table $name [list $density $duty]
}
close $in

set flops 0
set missing {}
foreach inst [get_cells *] {
  if { ![regexp {^sg13g2_(s?df|dl[hl])} [get_property $inst ref_name]] } {
    continue
  }
  set name [string map {\\ ""} [get_full_name $inst]]
  regsub {\$_[A-Z0-9_]+$} $name "" name
  if { ![dict exists $table $name] } {
    lappend missing $name
    continue
  }
  lassign [dict get $table $name] density duty
  set_power_activity -pins [get_pins -of_objects $inst -filter "lib_pin_name==Q"] \
    -density $density -duty $duty
  incr flops
}
# A gate passes the clock when its latch holds the enable, a function of
# correlated bits that the propagation would treat as independent, so the
# GATE pin takes the activity of the latch in the window.
set gates 0
foreach inst [get_cells -filter "ref_name==sg13g2_lgcp_1"] {
  set name "[string range [get_full_name $inst] 0 end-5].latched"
  if { [string range [get_full_name $inst] end-4 end] != ".gate" || ![dict exists $table $name] } {
    puts stderr "error: no simulated enable for clock gate [get_full_name $inst]"
    exit 1
  }
  lassign [dict get $table $name] density duty
  set_power_activity -pins [get_pins -of_objects $inst -filter "lib_pin_name==GATE"] \
    -density $density -duty $duty
  incr gates
}

# Synthesis re-encodes a few state registers (one-hot step bits), which
# keep the activity propagated from their inputs. More than 2 % of the
# flops without a register of the window means the names no longer match.
if { [llength $missing] > 0.02 * ($flops + [llength $missing]) } {
  puts stderr "error: no simulated activity for [llength $missing] flops: [lrange $missing 0 9]"
  exit 1
}

set inputs 0
foreach port [all_inputs] {
  set name [get_full_name $port]
  if { [lsearch {ref_clk fb mon} $name] >= 0 } {
    continue
  }
  if { ![dict exists $table $name] } {
    puts stderr "error: no simulated activity for input $name"
    exit 1
  }
  lassign [dict get $table $name] density duty
  set_power_activity -input_ports $port -density $density -duty $duty
  incr inputs
}

# ----------------------------------------------------------------------------
# Totals and groups
# ----------------------------------------------------------------------------

proc group_of { inst } {
  set name [get_full_name $inst]
  set cell [get_property $inst ref_name]
  if { $cell == "sg13g2_lgcp_1" } {
    return clock_gates
  }
  if { [string match clkbuf_* $name] || [string match clkload* $name] } {
    return clock_tree
  }
  if { [regexp {^sg13g2_(s?df|dl[hl])} $cell] } {
    set name [string map {\\ ""} $name]
    return "flops_[lindex [split $name .] 0]"
  }
  return logic
}

set groups [dict create]
foreach inst [get_cells *] {
  set group [group_of $inst]
  set total [lindex [sta::instance_power $inst [sta::cmd_scene]] 3]
  if { [dict exists $groups $group] } {
    set total [expr {$total + [dict get $groups $group]}]
  }
  dict set groups $group $total
}

set out [open $::env(POWER_REPORT) w]
puts $out "activity flops $flops inputs $inputs unmatched [llength $missing]"
puts $out "clock gates $gates"
puts $out "unmatched $missing"
foreach group [lsort [dict keys $groups]] {
  puts $out "group $group [format %.6e [dict get $groups $group]]"
}
close $out
report_power -digits 6 >> $::env(POWER_REPORT)
