#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "error: $*" >&2
  exit 1
}

root=$(pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk
design=ihp-sg13g2/march/base

# tools and sources
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow under $FLOW_HOME"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "the ihp-sg13g2 platform is missing from $FLOW_HOME"
[ -f rtl/march.sv ] || fail "rtl/march.sv is missing"

# abc can hang with a long TMPDIR, or with TERM unset or dumb
export TMPDIR=/tmp TERM=xterm

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# flow
mkdir -p "$work"
cd "$work"
rm -rf "logs/$design" "objects/$design" "reports/$design" "results/$design"
if ! orfs "$work/logs/$design/6_report.log" >flow.log 2>&1; then
  tail -n 20 flow.log >&2
  fail "the flow stopped, see $work/flow.log"
fi

# routed timing at both corners
if ! orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing >timing.log 2>&1; then
  tail -n 20 timing.log >&2
  fail "the timing step stopped, see $work/timing.log"
fi

figure() {
  local name=$1 file=$2 found
  found=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$file" || true)
  [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || fail "no single line '$name = N' in $file"
  echo "${found#* = }"
}

# detailed router's final count
route_json=logs/$design/5_2_route.json
[ -f "$route_json" ] || fail "$route_json is missing"
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$route_json") ||
  fail "no DRC count in $route_json"
[[ $violations =~ ^[0-9]+$ ]] || fail "the DRC count in $route_json reads '$violations'"

setup=$(figure setup_slack_ns timing.log)
hold=$(figure hold_slack_ns timing.log)
cells=$(figure cells timing.log)
area=$(figure area_um2 timing.log)
core=$(figure core_area_um2 timing.log)

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "cells = $cells"
echo "area_um2 = $area"
echo "core_area_um2 = $core"
