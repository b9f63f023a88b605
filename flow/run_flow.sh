#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/hawserclock_logic/base
logs=$work/logs/ihp-sg13g2/hawserclock_logic/base
reports=$work/reports/ihp-sg13g2/hawserclock_logic/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not point at the OpenROAD flow" >&2
  exit 1
fi

# one run at a time, because every run starts by clearing the work folder
mkdir -p "$root/build"
exec 9>"$root/build/flow.lock"
if ! flock -n 9; then
  echo "another flow run holds $work" >&2
  exit 1
fi

# stock flow up to the final report, which writes the routed odb and its extraction
rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-$(( $(nproc) < 4 ? $(nproc) : 4 ))}" "$logs/6_report.log"

# sign-off timing at the slow and fast corners
FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/hawserclock_logic.sdc \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" 2>&1 | tee "$logs/7_timing.log"
