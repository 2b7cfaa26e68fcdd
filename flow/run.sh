#!/usr/bin/env bash
# Place and route the SAR controller
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
work="$(pwd)/build/flow"
jobs="${FLOW_JOBS:-2}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Name the run
commit="$(git rev-parse --short HEAD)"
[ -z "$(git status --porcelain -- rtl flow ':!flow/delays.toml')" ] || commit="$commit with uncommitted changes"
echo "the flow run of $(date -u '+%Y-%m-%d %H:%M') UTC at commit $commit" > "$work/run.txt"

# Run the stock flow to the final report
# Its Makefile leaves some steps' side outputs without a rule, so make itself runs serially.
echo "flow: running ORFS on sar_logic for sky130hd in $work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$(pwd)/flow/config.mk" WORK_HOME="$work" NUM_CORES="$jobs" \
    finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: ORFS failed, see $work/flow.log"; exit 1; }

# Time the routed design at tt and at the slow and fast corners
echo "flow: timing the routed design"
openroad -no_init -no_splash -exit -threads 1 flow/report.tcl > "$work/report.log" 2>&1 \
    || { tail -n 40 "$work/report.log"; echo "flow: the timing report failed, see $work/report.log"; exit 1; }
echo "flow: wrote $work/report.log"
