#!/bin/bash
# runs from the project root
set -eo pipefail

root=$(pwd)
work=$root/build/flow
mkdir -p "$work"
export PROJECT_ROOT=$root
export TMPDIR=/tmp

# a fresh run each time keeps the figures tied to the current RTL
rm -rf "$work"/{logs,objects,reports,results}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -30 "$work/report.log"; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = ' "$work/report.log"
