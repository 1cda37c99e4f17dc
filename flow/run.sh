#!/usr/bin/env bash
# hamsub_cal place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
variant=${1:-cal}
work=$root/build/flow
design=ihp-sg13g2/hamsub_cal/$variant
results=$work/results/$design
reports=$work/reports/$design
log=$work/$variant.log

# Start from an empty variant so that every figure comes from this run
rm -rf "$work"/{logs,objects,reports,results}/"$design" "$log"
mkdir -p "$work"

# Run the stock flow stage by stage on two cores. It runs from the work folder, because the
# tools leave scratch files in their working folder and nothing may be written into FLOW_HOME.
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            FLOW_VARIANT="$variant" HAMSUB_ROOT="$root" NUM_CORES=2 "$stage" >>"$log" 2>&1; then
        tail -n 30 "$log"
        echo "flow: $stage failed, log in $log" >&2
        exit 1
    fi
done

for file in 6_final.odb 6_final.spef; do
    if [[ ! -s $results/$file ]]; then
        echo "flow: $results/$file is missing" >&2
        exit 1
    fi
done

# Take the detailed router's last violation count
route_log=$work/logs/$design/5_2_route.log
if [[ ! -f $reports/5_route_drc.rpt || ! -f $route_log ]]; then
    echo "flow: no detailed routing report" >&2
    exit 1
fi
violations=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\./\1/p' "$route_log" | tail -n 1)
if [[ -z $violations ]]; then
    echo "flow: $route_log gives no violation count" >&2
    exit 1
fi

# Time the routed design one corner at a time
figures=$work/$variant.figures
: >"$figures"
for corner in slow fast typ; do
    echo "flow: sta at $corner"
    if ! HAMSUB_ROOT="$root" HAMSUB_CORNER=$corner HAMSUB_RESULTS="$results" \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
            >"$work/$variant.sta_$corner.log" 2>&1; then
        tail -n 30 "$work/$variant.sta_$corner.log"
        echo "flow: sta at $corner failed" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = ' "$work/$variant.sta_$corner.log" >>"$figures" || true
done
echo "route_violations = $violations" >>"$figures"

# Print each figure once, and fail on any that is missing
for name in setup_slack_ns hold_slack_ns route_violations power_uw cell_count area_um2; do
    line=$(grep -E "^$name = -?[0-9.]+(e[-+]?[0-9]+)?$" "$figures" || true)
    if [[ $(printf '%s\n' "$line" | grep -c .) -ne 1 ]]; then
        echo "flow: no single figure $name" >&2
        exit 1
    fi
    echo "$line"
done

# Keep the timing reports with a signoff run
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    cp "$work/$variant".sta_*.log "$figures" "$SIGNOFF_DIR"/
fi
