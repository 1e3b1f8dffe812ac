#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh
# Conversion control through the stock flow, then timing
# ----------------------------------------------------------------------------
# bash flow/run_flow.sh [WORK]   (from anywhere; WORK defaults to build/flow)
#
# The stock ORFS flow for ihp-sg13g2 takes rtl/sar_ctrl.sv to a routed and
# filled 6_final.odb with its SPEF, repairing at the slow and fast corners.
# timing.tcl then times each corner in its own session with the 5 % derate,
# and reports power at typical with the route checks. Last, the routed
# netlist runs in the logic bench in place of the RTL, on the kit's cell
# models without delays, to show that the flow kept the function, and in
# the activity bench, whose VCD gives report_power its switching at typical
# (activity_power.tcl). Every output stays under WORK: the flow's own
# folders, flow.log, the timing logs sta_slow.log, sta_fast.log and
# sta_typical.log, netlist_bench.log, activity_bench.log with activity.vcd
# and its two windows, and sta_activity.log.
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_ctrl/base

# Stock flow
# A fresh start each time, as make would keep stale stages of an older RTL.
# Two cores at most, as other work shares the machine.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" FLOW_DIR="$flow_dir" \
       WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "run_flow: the stock flow failed, log $work/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
  if [ ! -s "$results/$file" ]; then
    echo "run_flow: the flow wrote no $file" >&2
    exit 1
  fi
done

# Timing at each corner, power and checks at typical
run_corner() {
  TIMING_RESULTS="$results" TIMING_CORNER="$1" TIMING_LIBERTY="$2" \
    TIMING_SDC="$flow_dir/constraint.sdc" \
    openroad -exit -no_init -no_splash "$flow_dir/timing.tcl" > "$work/sta_$1.log" 2>&1 || {
      tail -n 20 "$work/sta_$1.log"
      echo "run_flow: timing at $1 failed, log $work/sta_$1.log" >&2
      exit 1
    }
}
run_corner slow    "$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
run_corner fast    "$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
run_corner typical "$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Routed netlist in the logic bench
# The kit's models draw Icarus "sorry" messages on their timing paths, which
# a functional run does not use; they stay in the log.
image=$work/netlist_bench.vvp
if ! iverilog -g2012 -o "$image" "$root/tests/logic/sar_ctrl_tb.sv" "$results/6_final.v" \
       "$platform_dir/verilog/sg13g2_stdcell.v" > "$work/netlist_bench_build.log" 2>&1; then
  cat "$work/netlist_bench_build.log"
  echo "run_flow: the routed netlist does not build in Icarus" >&2
  exit 1
fi
vvp -n "$image" > "$work/netlist_bench.log" 2>&1

# Switching record of the routed netlist
# The activity bench runs the routed netlist over a power-down, a wake and
# whole conversions at 2.4 MHz and writes every pin's switching to
# activity.vcd. Its log gives the windows, whose own VCDs vcd_window.py
# cuts out, as read_vcd averages over a whole file.
activity_image=$work/activity_bench.vvp
if ! iverilog -g2012 -o "$activity_image" "$root/tests/logic/sar_ctrl_activity_tb.sv" \
       "$results/6_final.v" "$platform_dir/verilog/sg13g2_stdcell.v" \
       > "$work/activity_bench_build.log" 2>&1; then
  cat "$work/activity_bench_build.log"
  echo "run_flow: the activity bench does not build on the routed netlist" >&2
  exit 1
fi
rm -f "$work"/activity*.vcd
vvp -n "$activity_image" +vcd="$work/activity.vcd" > "$work/activity_bench.log" 2>&1
window() {
  local found
  found=$(sed -n "s/^$1 = \([0-9]*\)\$/\1/p" "$work/activity_bench.log" | tail -n 1)
  if [ -z "$found" ]; then
    echo "run_flow: no $1 in $work/activity_bench.log" >&2
    exit 1
  fi
  echo "$found"
}
window_start=$(window window_start_ps)
window_end=$(window window_end_ps)
power_down_start=$(window power_down_start_ps)
power_down_end=$(window power_down_end_ps)
python3 "$flow_dir/vcd_window.py" "$work/activity.vcd" "$work/activity_conversion.vcd" \
  "$window_start" "$window_end"
python3 "$flow_dir/vcd_window.py" "$work/activity.vcd" "$work/activity_power_down.vcd" \
  "$power_down_start" "$power_down_end"

# Power from the record at typical
TIMING_RESULTS="$results" TIMING_LIBERTY="$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  TIMING_SDC="$flow_dir/constraint.sdc" ACTIVITY_SCOPE=sar_ctrl_activity_tb/dut \
  ACTIVITY_WINDOWS="logic_power_vcd $work/activity_conversion.vcd logic_power_vcd_power_down $work/activity_power_down.vcd" \
  openroad -exit -no_init -no_splash "$flow_dir/activity_power.tcl" > "$work/sta_activity.log" 2>&1 || {
    tail -n 20 "$work/sta_activity.log"
    echo "run_flow: power from the record failed, log $work/sta_activity.log" >&2
    exit 1
  }
echo "run_flow: done in $work"
