#!/usr/bin/env bash
# pga_ctrl place and route

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: flow/run.sh WORKDIR"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Start from an empty run folder
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/pga_ctrl

# Run the stock flow through routing and the final report
echo "flow: running OpenROAD-flow-scripts into $work (log in $work/flow.log)" >&2
start=$SECONDS
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

# Find the flow's folders and Liberty files
vars=$("${orfs[@]}" -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>/dev/null) || fail "cannot read the flow variables"
var() {
    sed -n "s/^$1: //p" <<< "$vars"
}
results=$(var RESULTS_DIR)
reports=$(var REPORTS_DIR)
logs=$(var LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
    "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Count the violations in the detailed-route DRC report
# The report holds one 'violation type:' line per marker, and is empty when clean.
drc=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
if [ -s "$reports/5_route_drc.rpt" ] && [ "$drc" -eq 0 ]; then
    fail "cannot read $reports/5_route_drc.rpt"
fi

# Read the antenna check after routing
antenna=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__antenna__violating__nets"]))' \
    "$logs/5_2_route.json") || fail "no antenna figure in $logs/5_2_route.json"

# Time both corners with the derate, and count unrouted nets
echo "flow: timing the routed design at the slow and fast corners" >&2
timing=$(RESULTS_DIR=$results SLOW_LIB_FILES=$(var SLOW_LIB_FILES) FAST_LIB_FILES=$(var FAST_LIB_FILES) \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" 2> "$work/slack.log") \
    || { cat "$work/slack.log" >&2; fail "slack.tcl failed"; }
figure() {
    local value
    value=$(sed -n "s/^$1 = //p" <<< "$timing")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 from slack.tcl"
    echo "$value"
}
unrouted=$(figure unrouted_nets)
names=(slack_slow_setup_ns slack_slow_hold_ns slack_fast_setup_ns slack_fast_hold_ns)
slacks=()
for name in "${names[@]}"; do
    slacks+=("$(figure "$name")")
done

# Print the figures
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + antenna + unrouted))"
for i in "${!names[@]}"; do
    echo "${names[$i]} = ${slacks[$i]}"
done
printf '%s\n' "${slacks[@]}" | sort -g | head -n 1 | sed 's/^/slack_ns = /'
