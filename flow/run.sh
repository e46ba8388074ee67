#!/usr/bin/env bash
# sinc3 through the kit's OpenROAD flow, then its slack and routing violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
log=$work/flow.log
orfs=$work/orfs
: >"$log"

fail() {
  echo "flow: $1 (log in $log)" >&2
  exit 1
}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs")

# stock flow from a clean work folder
rm -rf "$orfs"
"${flow[@]}" >>"$log" 2>&1 || fail "the flow stopped"

results=$orfs/results/ihp-sg13g2/sinc3/base
reports=$orfs/reports/ihp-sg13g2/sinc3/base
route_log=$orfs/logs/ihp-sg13g2/sinc3/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$route_log"; do
  test -e "$file" || fail "missing $file"
done

# The router's report is empty when it is clean, so its count is read from the log and
# checked against the report.
drc=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -1)
test -n "$drc" || fail "no violation count in $route_log"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
test "$listed" = "$drc" || fail "the route report lists $listed violations, its log $drc"
antenna=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$route_log" | tail -1)
test -n "$antenna" || fail "no antenna count in $route_log"
echo "detailed routing violations $drc, antenna violations $antenna" >>"$log"

# slack at each library corner alone
for corner in slow fast; do
  lib=$("${flow[@]}" --no-print-directory "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p") \
    || fail "the flow gives no $corner library"
  test -n "$lib" || fail "no $corner library"
  SINC3_LIB=$lib SINC3_ODB=$results/6_final.odb SINC3_SPEF=$results/6_final.spef SINC3_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || fail "timing at $corner failed"
  test "$(grep -c '^worst ' "$work/sta_$corner.log")" = 2 || fail "no slack at $corner"
done

worst() {
  sed -nE "s/^worst $1 slack (-?[0-9.]+)$/\1/p" "$work/sta_slow.log" "$work/sta_fast.log" | sort -g | head -1
}
setup=$(worst setup)
hold=$(worst hold)

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
