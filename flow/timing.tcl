proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

proc number {value what} {
  if {![string is double -strict $value] || abs($value) > 1e20} {
    fail "$what is not a finite number: $value"
  }
  return $value
}

# DESIGN
foreach liberty $::env(GVW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(GVW_ODB)
read_sdc $::env(GVW_SDC)
read_spef $::env(GVW_SPEF)
set_propagated_clock [all_clocks]

# SLACK
set setup [number [sta::worst_slack -max] "setup slack"]
set hold [number [sta::worst_slack -min] "hold slack"]

# DERATE
# Each worst path is timed again with the derate removed, through the same pins
# and edges, and the ratio of its two arrival times is the derate applied. The
# whole arrival, clock tree included, is compared because the data part of the
# hold path can be a single short wire, below what single-precision arrivals
# resolve.
proc worst_path {min_max} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1] 0]
  if {$path_end eq ""} {
    fail "no $min_max path"
  }
  return $path_end
}

# Path objects die with the next search, so pins and edges are kept at once.
proc path_arguments {path_end} {
  set arguments {}
  set points [get_property $path_end points]
  foreach point $points {
    set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
    set kind [expr {$point eq [lindex $points end] ? "to" : "through"}]
    lappend arguments -${edge}_$kind [$point pin]
  }
  return $arguments
}

proc bare_arrival {arguments min_max} {
  set found [find_timing_paths -path_delay $min_max {*}$arguments]
  if {[llength $found] != 1} {
    fail "the worst $min_max path was not found again without the derate"
  }
  return [[lindex $found 0] data_arrival_time]
}

set late_path [worst_path max]
set late_arrival [$late_path data_arrival_time]
set late_arguments [path_arguments $late_path]
set early_path [worst_path min]
set early_arrival [$early_path data_arrival_time]
set early_arguments [path_arguments $early_path]

unset_timing_derate
set late_bare [bare_arrival $late_arguments max]
set early_bare [bare_arrival $early_arguments min]
if {$late_bare <= 0 || $early_bare <= 0} {
  fail "a worst path has no arrival to compare"
}
set late_pct [expr {100.0 * ($late_arrival / $late_bare - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early_arrival / $early_bare)}]

# CELLS
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# POWER GRID
foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net} message]} {
    fail "power grid $net: $message"
  }
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "late_derate_pct = %.4f" $late_pct]
puts [format "early_derate_pct = %.4f" $early_pct]
puts [format "area_um2 = %.2f" $area]
puts "cells = $cells"
