#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  OpenROAD flow of the serial register on sky130hd
# ----------------------------------------------------------------------------
#
# Usage: sh flow/run.sh
# The work folder is $SIGNOFF_DIR when set, else build/flow.

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    printf 'run.sh: %s\n' "$1" >&2
    exit 2
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
mkdir -p "$work" || fail "cannot create work folder $work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a long TMPDIR or without TERM. The flow is a make of
# its own, so an outer make's job server is kept away from it.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
unset MAKEFLAGS MFLAGS MAKELEVEL

design=sky130hd/sopla_ctrl/base
logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/sopla_ctrl"
done
rm -f "$work/flow.log" "$work/slack.log"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped (log in $work/flow.log)"
fi

# ----------------------------------------------------------------------------
# Slack at both corners
# ----------------------------------------------------------------------------
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -f "$file" ] || fail "the flow left no $file"
done
if ! SLOW_LIB_FILES=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
        FAST_LIB_FILES=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        CTRL_ODB_FILE=$results/6_final.odb \
        CTRL_SPEF_FILE=$results/6_final.spef \
        CTRL_SDC_FILE=$here/constraint.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$here/slack.tcl" \
        > "$work/slack.log" 2>&1; then
    tail -n 30 "$work/slack.log" >&2
    fail "the timing run stopped (log in $work/slack.log)"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Every count and slack must be read exactly once as a number, so that a
# report cut short never reads as clean.

# The number on the one line of a file that starts with a prefix
one() {
    [ -f "$1" ] || fail "missing report $1"
    values=$(awk -v prefix="$2 " 'index($0, prefix) == 1 {
        print substr($0, length(prefix) + 1) }' "$1")
    count=$(printf '%s' "$values" | grep -c .)
    [ "$count" -eq 1 ] || fail "expected one line '$2 N' in $1, found $count"
    printf '%s\n' "$values" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?' \
        || fail "'$2' in $1 is '$values', not a number"
    printf '%s\n' "$values"
}

# Routing DRC
# A clean route leaves an empty report, so the count of the report's entries
# must equal the router's own count in its metrics.
route_metrics=$logs/5_2_route.json
[ -f "$route_metrics" ] || fail "missing metrics $route_metrics"
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing report $drc_report"
drc=$(grep -c 'violation type' "$drc_report")
drc_metrics=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\(.*\)$/\1/p' "$route_metrics")
count=$(printf '%s' "$drc_metrics" | grep -c .)
[ "$count" -eq 1 ] || fail "expected one detailedroute__route__drc_errors in $route_metrics, found $count"
drc_metric=${drc_metrics%,}
printf '%s\n' "$drc_metric" | grep -Eqx '[0-9]+' \
    || fail "detailedroute__route__drc_errors in $route_metrics is '$drc_metric', not a count"
[ "$drc" -eq "$drc_metric" ] \
    || fail "$drc_report lists $drc DRC violations where $route_metrics counts $drc_metric"

# Antennas, from the last check after detailed routing
antennas=$(sed -n 's/^[[:space:]]*"detailedroute__antenna__violating__nets": *\([0-9][0-9]*\),*$/\1/p' \
    "$route_metrics" | tail -n 1)
[ -n "$antennas" ] || fail "no antenna count in $route_metrics"

# Slew, capacitance and fanout
final=$reports/6_finish.rpt
slew=$(one "$final" 'max slew violation count') || exit 2
cap=$(one "$final" 'max cap violation count') || exit 2
fanout=$(one "$final" 'max fanout violation count') || exit 2

# Slack
# Least slack of one side over both corners. An unconstrained corner reports
# about 1e30.
worst() {
    least=
    for corner in slow fast; do
        value=$(one "$work/slack.log" "slack $1 $corner") || exit 2
        awk -v x="$value" 'BEGIN { exit !(x > -1000 && x < 1000) }' \
            || fail "$1 slack at $corner is $value, not a path's"
        least=$(awk -v x="$value" -v y="${least:-$value}" \
            'BEGIN { printf "%.4f", (x < y ? x : y) }')
    done
    printf '%s\n' "$least"
}
setup_slack=$(worst setup) || exit 2
hold_slack=$(worst hold) || exit 2

echo "violations = $((drc + antennas + slew + cap + fanout))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
