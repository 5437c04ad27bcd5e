#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work" NUM_CORES=2 OR_SEED=1)
results=$work/results/ihp-sg13g2/gvw_seq/base
reports=$work/reports/ihp-sg13g2/gvw_seq/base
logs=$work/logs/ihp-sg13g2/gvw_seq/base

fail() {
  echo "error: $*" >&2
  exit 1
}

# FLOW
# The flow's extraction writes scratch files into the working folder, so the
# flow runs from the build folder.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
    "$results/6_final.gds" "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
  [[ -s $file || $file == *.rpt && -f $file ]] || fail "missing $file"
done

# ROUTE VIOLATIONS
reported=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
metric=$(sed -nE 's/^[[:space:]]*"detailedroute__route__drc_errors":[[:space:]]*([0-9]+),?$/\1/p' "$logs/5_2_route.json")
[[ $metric =~ ^[0-9]+$ ]] || fail "no detailed-route violation count in $logs/5_2_route.json"
[[ $reported == "$metric" ]] || fail "$reported violations in the route report against $metric in its metrics"

# TIMING
# One session for each corner, with that corner's Liberty as the flow read it.
libraries=$("${flow[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES)
declare -A figures
for corner in slow fast; do
  liberty=$(sed -n "s/^${corner^^}_LIB_FILES: //p" <<< "$libraries")
  [[ -n ${liberty// /} ]] || fail "no Liberty for the $corner corner"
  GVW_LIBERTY=$liberty GVW_ODB=$results/6_final.odb GVW_SDC=$results/6_final.sdc \
    GVW_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || fail "timing at the $corner corner, see $work/timing_$corner.log"
  for name in setup_slack_ns hold_slack_ns late_derate_pct early_derate_pct area_um2 cells; do
    value=$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$work/timing_$corner.log")
    [[ $(wc -w <<< "$value") == 1 ]] || fail "no single $name line at the $corner corner"
    figures[$corner.$name]=$value
  done
done

lowest() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

[[ ${figures[slow.cells]} == "${figures[fast.cells]}" ]] || fail "the corners count different cells"
echo "route_violations = $metric"
echo "setup_slack_ns = $(lowest "${figures[slow.setup_slack_ns]}" "${figures[fast.setup_slack_ns]}")"
echo "hold_slack_ns = $(lowest "${figures[slow.hold_slack_ns]}" "${figures[fast.hold_slack_ns]}")"
echo "derate_pct = $(lowest "$(lowest "${figures[slow.late_derate_pct]}" "${figures[fast.late_derate_pct]}")" \
  "$(lowest "${figures[slow.early_derate_pct]}" "${figures[fast.early_derate_pct]}")")"
echo "area_um2 = ${figures[slow.area_um2]}"
echo "cells = ${figures[slow.cells]}"
