#!/bin/bash
# Mode sequencer flow bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
    echo "run_flow: set SIGNOFF_DIR or give a work folder" >&2
    exit 2
fi
work=$(realpath -m "$work")

# Refuse a work folder among the sources; only build/ is ignored by git
case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run_flow: $work is inside the project's sources" >&2; exit 2 ;;
esac
mkdir -p "$work"
: "${FLOW_HOME:?run_flow: FLOW_HOME is not set}" "${PDK_ROOT:?run_flow: PDK_ROOT is not set}"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs")

# Run the stock flow from scratch
rm -rf "$work/orfs"
echo "run_flow: running the flow in $work/orfs (log flow.log)" >&2
TIMEFORMAT="run_flow: the flow took %0R s wall and %0U s user + %0S s system"
status=0
time "${orfs[@]}" >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/flow.log" >&2
    echo "run_flow: the flow failed with status $status" >&2
    exit 1
fi

results=$work/orfs/results/sky130hd/mode_sequencer/base
reports=$work/orfs/reports/sky130hd/mode_sequencer/base
logs=$work/orfs/logs/sky130hd/mode_sequencer/base

# Time the routed block one corner at a time, with the flow's SPEF
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: *//p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        echo "run_flow: no Liberty for the $corner corner ('$liberty')" >&2
        exit 1
    fi
    echo "run_flow: timing the $corner corner with $(basename "$liberty")" >&2
    if ! CORNER_LIBERTY=$liberty RESULTS_DIR=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_slack.tcl" \
        >"$work/slack_$corner.log" 2>&1; then
        tail -n 20 "$work/slack_$corner.log" >&2
        echo "run_flow: the $corner timing session failed" >&2
        exit 1
    fi
done

# Read the three figures
python3 "$root/scripts/flow_report.py" \
    --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --slow "$work/slack_slow.log" --fast "$work/slack_fast.log"
