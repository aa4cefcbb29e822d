#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# one thread, so that the router's result does not depend on the machine
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
  NUM_CORES=1)

# every run starts from the RTL, because the stock flow's make rules do not follow config.mk
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the final step without the GDS, which nothing here reads
"${orfs[@]}" "$work/logs/asap7/strobe_ctrl/base/6_report.log" "$work/results/asap7/strobe_ctrl/base/6_final.sdc"

# library lists for the report, one corner a line
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TC_NLDM_LIB_FILES > "$work/libraries.txt"
