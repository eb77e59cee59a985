#!/bin/sh
# Run durix_ctrl through the stock ORFS flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# Start clean so every run is whole
rm -rf "$work"
mkdir -p "$work"

# Route and report, with four threads
echo "flow: ORFS for durix_ctrl in build/flow"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: ORFS failed, log in build/flow/flow.log"; exit 1; }

# Check the routed nets of the final database
echo "flow: connectivity check of 6_final.odb"
RESULTS_DIR="$work/results/asap7/durix_ctrl/base" REPORTS_DIR="$work/reports/asap7/durix_ctrl/base" \
  "${OPENROAD_EXE:-openroad}" -no_init -no_splash -exit "$root/flow/connectivity.tcl" \
  > "$work/connectivity.log" 2>&1 || { tail -n 20 "$work/connectivity.log"; echo "flow: connectivity check failed, log in build/flow/connectivity.log"; exit 1; }
echo "flow: done, reports in build/flow/reports/asap7/durix_ctrl/base"
