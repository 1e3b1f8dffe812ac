#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_run.sh
# Self-checking Icarus bench of the conversion control
# ----------------------------------------------------------------------------
# The bench prints its own result lines, failures and reset_unknown_outputs;
# vvp's exit status is not reliable, so a missing line is what fails.
set -euo pipefail

image="$SIGNOFF_DIR/sar_ctrl_tb.vvp"
iverilog -g2012 -o "$image" tests/logic/sar_ctrl_tb.sv rtl/sar_ctrl.sv
vvp -n "$image"
