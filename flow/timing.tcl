proc captured {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  return $text
}

# design and corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $file
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# completeness
# The dummy loads that CTS adds to balance the tree drive no net, so they have no parasitics.
set annotation [captured {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially} $annotation -> count listed partial]} {
  error "unreadable parasitic annotation report: $annotation"
}
set drivers [regexp -all -inline {\S+} $listed]
if {[llength $drivers] != $count || $partial != 0} {
  error "unreadable parasitic annotation report: $annotation"
}
foreach driver $drivers {
  if {[string match */* $driver]} {
    set net [get_nets -quiet -of_objects [get_pins $driver]]
  } else {
    set net [get_nets -quiet -of_objects [get_ports $driver]]
  }
  if {$net ni {"" NULL}} {
    error "the net driven by $driver has no parasitics in the SPEF"
  }
}
set setup_check [string trim [captured {check_setup -verbose}]]
if {$setup_check ne ""} {
  error "the constraints leave part of the design unchecked: $setup_check"
}

# slack
set worst(max) 1e30
set worst(min) 1e30
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    set slack [sta::worst_slack -corner $corner -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      error "no $min_max path was timed at the $corner corner"
    }
    puts [format "%s_%s_slack_ns = %.4f" $corner $min_max $slack]
    set worst($min_max) [expr {min($worst($min_max), $slack)}]
  }
}
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock -digits 4
  report_checks -corner $corner -path_delay min -format full_clock -digits 4
}

# cells and area
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]

puts [format "setup_slack_ns = %.4f" $worst(max)]
puts [format "hold_slack_ns = %.4f" $worst(min)]
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core_area]
