#!/bin/bash
# mk_sequencer through the stock OpenROAD flow of the ihp-sg13g2 platform; prints slack and routing violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/orfs
code=$(sed -n 's/^\.param datasheet_skew *= *\([0-9][0-9]*\).*/\1/p' "$root/circuits/datasheet_skew.param")
test -n "$code" || { echo "run.sh: no datasheet_skew in circuits/datasheet_skew.param" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

settings=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" SKEW_CODE="$code" NUM_CORES=2)
if ! /usr/bin/time -f "%U %S" -o "$work/cpu.txt" \
        make -C "$work" -f "$FLOW_HOME/Makefile" "${settings[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/mk_sequencer/base
reports=$work/reports/ihp-sg13g2/mk_sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS_DIR=$results \
SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/slack.log" 2>&1 \
    || { tail -n 20 "$work/slack.log" >&2; exit 1; }
grep -E '^(corner|setup_slack_ns|hold_slack_ns|cells) ' "$work/slack.log"
for name in setup_slack_ns hold_slack_ns; do
    grep -q "^$name = " "$work/slack.log" || { echo "run.sh: no $name in $work/slack.log" >&2; exit 1; }
done

# the last count of detailed routing, after its final iteration
route_log=$work/logs/ihp-sg13g2/mk_sequencer/base/5_2_route.log
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\./\1/p' "$route_log" | tail -n 1)
test -n "$violations" || { echo "run.sh: no violation count in $route_log" >&2; exit 1; }
test -f "$reports/5_route_drc.rpt" || { echo "run.sh: no $reports/5_route_drc.rpt" >&2; exit 1; }
echo "violations = $violations"
echo "wall_s = $(( $(date +%s) - start ))"
awk '{printf "cpu_s = %.1f\n", $1 + $2}' "$work/cpu.txt"
