# Timing of the routed logic at one Liberty corner, with the flow's own parasitics.
# Environment: FLOW_ODB, FLOW_SPEF, FLOW_LIB, FLOW_SDC, FLOW_CORNER, FLOW_ANT_REPORT. Prints "sta: NAME = VALUE".
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set corner $::env(FLOW_CORNER)

proc worst {kind} {
  set v [sta::worst_slack_cmd $kind]
  if {![string is double -strict $v] || $v > 1e20 || $v < -1e20} {
    error "no worst slack ($kind): '$v'"
  }
  return [format %.4f [expr {$v * 1e9}]]
}

# the worst register-to-register path's arrival (s) and its endpoint, or to a given endpoint
proc arrival {kind {ep ""}} {
  if {$ep eq ""} {
    set to [all_registers -data_pins]
  } else {
    set to [get_pins $ep]
  }
  set pe [lindex [find_timing_paths -path_delay $kind -from [all_registers -clock_pins] -to $to] 0]
  if {$pe eq ""} {
    error "no register-to-register path ($kind)"
  }
  return [list [$pe data_arrival_time] [get_full_name [$pe pin]]]
}

puts "sta: setup_slack_${corner}_ns = [worst max]"
puts "sta: hold_slack_${corner}_ns = [worst min]"

# the derate, measured: the same register-to-register path's arrival with and without it
lassign [arrival max] late_d ep_max
lassign [arrival min] early_d ep_min
unset_timing_derate
set late_0 [lindex [arrival max $ep_max] 0]
set early_0 [lindex [arrival min $ep_min] 0]
puts "sta: derate_late_${corner}_pct = [format %.3f [expr {($late_d / $late_0 - 1.0) * 100.0}]]"
puts "sta: derate_early_${corner}_pct = [format %.3f [expr {(1.0 - $early_d / $early_0) * 100.0}]]"

set nets [check_antennas -report_file $::env(FLOW_ANT_REPORT)]
if {![string is integer -strict $nets]} {
  error "antenna check returned '$nets'"
}
puts "sta: antenna_nets = $nets"
