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
# models without delays, to show that the flow kept the function. Every
# output stays under WORK: the flow's own folders, flow.log, the three
# timing logs sta_*.log and netlist_bench.log.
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
echo "run_flow: done in $work"
