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

# the flow's own time line, so that every log gives its CPU time
format='Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.'

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-$(( $(nproc) < 4 ? $(nproc) : 4 ))}")

rm -rf "$work"
"${flow[@]}" synth

# core size
env time -f "$format" -o "$work/core_size.time" \
  "${flow[@]}" run RUN_SCRIPT="$root/flow/core_size.tcl" RUN_LOG_NAME_STEM=1_4_core_size
cat "$work/core_size.time" >> "$logs/1_4_core_size.log"
die=$(sed -n 's/^die_area //p' "$reports/core_size.rpt" 2>/dev/null || true)
core=$(sed -n 's/^core_area //p' "$reports/core_size.rpt" 2>/dev/null || true)
if [ -z "$die" ] || [ -z "$core" ]; then
  echo "no core size in $reports/core_size.rpt, see $logs/1_4_core_size.log" >&2
  exit 1
fi

# stock flow up to the final report, which writes the routed odb
"${flow[@]}" DIE_AREA="$die" CORE_AREA="$core" "$logs/6_report.log"

# extraction, one session a corner
for corner in slow fast; do
  FLOW_RESULTS=$results FLOW_CORNER=$corner \
    env time -f "$format" openroad -no_init -no_splash -threads 1 -exit "$root/flow/extract.tcl" 2>&1 | tee "$logs/7_1_extract_$corner.log"
done

# sign-off timing at the slow and fast corners
FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/hawserclock_logic.sdc \
  env time -f "$format" openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" 2>&1 | tee "$logs/7_2_timing.log"
