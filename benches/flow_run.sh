#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow_run.sh
# Stock-flow timing, route checks and power of the logic
# ----------------------------------------------------------------------------
# Runs flow/run_flow.sh into its own folder, $SIGNOFF_DIR/flow (build/flow
# outside signoff), and prints from its logs:
#   setup_slack_ns, hold_slack_ns   worst of the slow and fast corners, each
#                                   corner timed alone with the 5 % derate
#   route_violations                detailed-routing violations, antenna
#                                   violations and unrouted nets, summed
#   logic_power_uw                  OpenROAD's report_power at the typical
#                                   corner, 1.2 V and 25 C, at 2.4 MHz: CLK
#                                   toggles twice a period, COMP 0.5 times a
#                                   period, PD never
#   logic_power_vcd_uw              the same report with every pin's
#                                   switching from the routed netlist's
#                                   activity bench, over whole conversions
#                                   after a wake at 200 kS/s; its window
#                                   start and length, conversions, register
#                                   and clock-tree shares, annotated pins
#                                   against the netlist's signal pins
#   logic_power_vcd_power_down_uw   the same over whole periods in power-down
#                                   with CLK running
#   activity_failures               wrong codes in the activity bench
#   cell_count, cell_area_um2       standard cells without fillers
#   netlist_failures                the logic bench on the routed netlist
# A failed step, a missing report line or a netlist that fails the logic
# bench exits non-zero: figures of a netlist that is not the RTL's mean
# nothing. So does a wrong code in the activity bench, a window of fewer
# than four conversions, or a record that leaves a pin unannotated.
set -euo pipefail

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=build/flow
fi
bash flow/run_flow.sh "$work" >&2
results=$work/results/ihp-sg13g2/sar_ctrl/base

# Value of a "name = value" line
value() {
  local name=$1 file=$2 found
  found=$(sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p" "$file" | tail -n 1)
  if [ -z "$found" ]; then
    echo "flow_run: no $name in $file" >&2
    exit 1
  fi
  echo "$found"
}

# Smaller of two numbers
lesser() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

# Slack
setup_slow=$(value setup_slack_slow_ns "$work/sta_slow.log")
setup_fast=$(value setup_slack_fast_ns "$work/sta_fast.log")
hold_slow=$(value hold_slack_slow_ns "$work/sta_slow.log")
hold_fast=$(value hold_slack_fast_ns "$work/sta_fast.log")
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")"

# Route checks
# The detailed router's count after its last pass is in its metrics file.
route_metrics=$work/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.json
drc=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$route_metrics") || { echo "flow_run: no router count in $route_metrics" >&2; exit 1; }
antenna=$(value antenna_violations "$work/sta_typical.log")
unrouted=$(value unrouted_nets "$work/sta_typical.log")
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "route_violations = $((drc + antenna + unrouted))"

# Power, cells and area at typical
echo "logic_power_uw = $(value logic_power_uw "$work/sta_typical.log")"

# Power from the routed netlist's switching
# The window is whole conversions after a wake, so the figure is the power
# in normal conversion at 200 kS/s; the power-down figure is over whole
# periods with PD high and CLK running.
activity_log=$work/activity_bench.log
power_log=$work/sta_activity.log
activity_failures=$(value activity_failures "$activity_log")
window_start=$(value window_start_ps "$activity_log")
window_end=$(value window_end_ps "$activity_log")
conversions=$(value window_conversions "$activity_log")
power_down_periods=$(value power_down_periods "$activity_log")
netlist_pins=$(value netlist_pins "$power_log")
echo "logic_power_vcd_uw = $(value logic_power_vcd_uw "$power_log")"
echo "logic_power_vcd_window_start_us = $(awk -v t="$window_start" 'BEGIN { printf "%.3f", t / 1e6 }')"
echo "logic_power_vcd_window_us = $(awk -v a="$window_start" -v b="$window_end" 'BEGIN { printf "%.3f", (b - a) / 1e6 }')"
echo "logic_power_vcd_conversions = $conversions"
for name in register_percent clock_percent annotated_pins; do
  echo "logic_power_vcd_$name = $(value "logic_power_vcd_$name" "$power_log")"
done
echo "logic_power_vcd_netlist_pins = $netlist_pins"
echo "logic_power_vcd_power_down_uw = $(value logic_power_vcd_power_down_uw "$power_log")"
echo "logic_power_vcd_power_down_periods = $power_down_periods"
echo "activity_failures = $activity_failures"
power_down_pins=$(value logic_power_vcd_power_down_annotated_pins "$power_log")
if [ "$activity_failures" != 0 ] || [ "$conversions" -lt 4 ]; then
  echo "flow_run: the activity bench failed or ran too few conversions, log $activity_log" >&2
  exit 1
fi
for annotated in $(value logic_power_vcd_annotated_pins "$power_log") "$power_down_pins"; do
  if [ "$netlist_pins" -eq 0 ] || [ "$annotated" -ne "$netlist_pins" ]; then
    echo "flow_run: the record annotates $annotated of $netlist_pins pins, log $power_log" >&2
    exit 1
  fi
done

for name in cell_count cell_area_um2 die_width_um die_height_um; do
  figure=$(value "$name" "$work/sta_typical.log")
  echo "$name = $figure"
done

# Routed netlist in the logic bench
netlist_failures=$(value failures "$work/netlist_bench.log")
netlist_unknown=$(value reset_unknown_outputs "$work/netlist_bench.log")
echo "netlist_failures = $netlist_failures"
echo "netlist_reset_unknown_outputs = $netlist_unknown"
if [ "$netlist_failures" != 0 ] || [ "$netlist_unknown" != 0 ]; then
  echo "flow_run: the routed netlist fails the logic bench, log $work/netlist_bench.log" >&2
  exit 1
fi
