# ----------------------------------------------------------------------------
# timing.tcl
# One corner's timing, power and checks of the routed logic
# ----------------------------------------------------------------------------
# openroad -exit -no_init timing.tcl, with the environment:
#   TIMING_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   TIMING_CORNER   slow, fast or typical
#   TIMING_LIBERTY  the standard cells' Liberty file of that corner
#   TIMING_SDC      the design's constraints
# Each corner runs in a session of its own, so no clock latency of another
# corner enters its paths. The SPEF is the flow's one extraction, with the
# platform's nominal rules, and serves both corners. Results are printed as
# "name = value" lines.

set results $::env(TIMING_RESULTS)
set corner  $::env(TIMING_CORNER)

# Design
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Checks in the worst slack
# Recovery and removal on the reset pins, and any clock-gating check that
# OpenSTA infers, count beside setup and hold.
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Derates
# The constraints set them; they are set here again so that a corner is
# never timed without them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { $corner eq "typical" } {
  # Power at 2.4 MHz
  # CLK toggles twice a period, COMP changes on half of the periods, PD is
  # static; OpenSTA carries these activities through the cells and flops.
  set_power_activity -input -activity 0.5
  set_power_activity -input_ports [get_ports PD] -activity 0.0
  report_power
  array set no_keys {}
  set total [lindex [sta::design_power [sta::parse_scene no_keys]] 3]
  puts [format "logic_power_uw = %.4f" [expr {$total * 1e6}]]

  # Cells and area
  # Filler cells are left out; tie, antenna and clock-tree cells count.
  set block [ord::get_db_block]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] eq "CORE_SPACER" } {
      continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [$block getDbUnitsPerMicron]
  puts "cell_count = $cells"
  puts [format "cell_area_um2 = %.2f" [expr {$area / ($dbu * $dbu)}]]
  set die [$block getDieArea]
  puts [format "die_width_um = %.2f" [expr {double([$die dx]) / $dbu}]]
  puts [format "die_height_um = %.2f" [expr {double([$die dy]) / $dbu}]]

  # Antenna violations
  puts "antenna_violations = [check_antennas]"

  # Unrouted nets
  # A signal net with two or more pins and no wire is unrouted.
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
      incr unrouted
      puts "unrouted net [$net getName]"
    }
  }
  puts "unrouted_nets = $unrouted"
} else {
  # Worst paths
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
}
