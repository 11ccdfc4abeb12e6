#!/bin/bash
# flow: cal_sar through the kit's stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2) to a
# routed design, at the slow and fast corners with a 5% derate. A command bench of
# signoff (no corners): works in $SIGNOFF_DIR (or build/flow), writes nothing into
# $FLOW_HOME, and prints setup_slack_ns, hold_slack_ns (worst of both corners) and
# route_violations only when every report they come from was read.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in FLOW_HOME ($FLOW_HOME)"; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

platform=ihp-sg13g2
reports=$work/orfs/reports/$platform/cal_sar/base
logs=$work/orfs/logs/$platform/cal_sar/base
results=$work/orfs/results/$platform/cal_sar/base

start=$(date +%s)
status=0
/usr/bin/time -f "%U %S" -o "$work/flow.time" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" FLOW_SOURCES="$root" \
    WORK_HOME="$work/orfs" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
read -r user system < <(tail -1 "$work/flow.time") || true
echo "flow: make exit $status, cpu ${user:-?} s user, ${system:-?} s system (children included), $(( $(date +%s) - start )) s wall"
if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log"
    echo "flow: the flow failed; see $work/flow.log"
    exit 1
fi

problems=""
# the derate must have reached the constraints of the routed design and of the
# final report (6_report reads 6_1_fill.sdc)
for sdc in "$results/5_route.sdc" "$results/6_1_fill.sdc" "$results/6_final.sdc"; do
    if [ ! -f "$sdc" ]; then
        problems+=$'\n'"flow: no $sdc"
    elif ! grep -qE 'set_timing_derate .*-early.* 0\.95' "$sdc" \
        || ! grep -qE 'set_timing_derate .*-late.* 1\.05' "$sdc"; then
        problems+=$'\n'"flow: the 5% derate is not in $sdc"
    fi
done

# worst slacks over both corners from the final report (report_worst_slack and
# report_checks over all corners)
final=$reports/6_finish.rpt
setup=""
hold=""
if [ -f "$final" ]; then
    setup=$(awk '/report_worst_slack/ { section = 1 } section && $1 == "worst" && $2 == "slack" && $3 == "max" { print $4; exit }' "$final")
    # the min section holds one path a path group (clk, asynchronous): the least slack
    hold=$(awk '/report_checks -path_delay min$/ { section = 1; next }
        section && /report_checks -path_delay max$/ { exit }
        section && $2 == "slack" && ($3 == "(MET)" || $3 == "(VIOLATED)") {
            if (worst == "" || $1 + 0 < worst + 0) worst = $1 }
        END { print worst }' "$final")
else
    problems+=$'\n'"flow: no final report $final"
fi
[[ "$setup" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || problems+=$'\n'"flow: no worst setup slack in $final"
[[ "$hold" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || problems+=$'\n'"flow: no worst hold slack in $final"

# the detailed router's own report, one "violation type" entry a violation (empty
# when clean), and its log's count after the last iteration, which must agree
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
violations=""
if [ -f "$drc_report" ] && [ -f "$route_log" ]; then
    violations=$(grep -cE '^[[:space:]]*violation type' "$drc_report" || true)
    logged=$(sed -n '/Complete detail routing/q; s/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -1)
    if ! [[ "$logged" =~ ^[0-9]+$ ]]; then
        problems+=$'\n'"flow: no violation count in $route_log"
    elif [ "$logged" != "$violations" ]; then
        problems+=$'\n'"flow: $drc_report lists $violations violations, $route_log counts $logged"
    fi
else
    problems+=$'\n'"flow: no detailed route report $drc_report or log $route_log"
fi
[[ "$violations" =~ ^[0-9]+$ ]] || problems+=$'\n'"flow: no violation count from $drc_report"

if [ -n "$problems" ]; then
    echo "$problems" | sed '/^$/d'
    exit 1
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
