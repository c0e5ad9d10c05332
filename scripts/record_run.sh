#!/usr/bin/env bash
# Record one bench run under doc/runs
# usage: record_run.sh NAME BENCH CORNER [signoff sim options...]
# CONFIG names another configuration than signoff/hybrid_filter.toml
set -u
config=${CONFIG:-signoff/hybrid_filter.toml}
view=${VIEW:-"transistors; where the bench holds the SC biquad core or the OTA, their extracted layouts (capacitance only, parallel fingers merged), and every other block schematic with estimated wire loads"}
name=$1
bench=$2
corner=$3
shift 3
out=doc/runs/$name.txt
mkdir -p doc/runs
echo "record_run: $bench at $corner -> $out" >&2
log=$(mktemp)
timing=$(mktemp)
TIMEFORMAT='%U %S'
{ time signoff sim "$config" $bench --corner "$corner" "$@" >"$log" 2>&1; } 2>"$timing"
status=$?
cpu=$(awk '{printf "%.0f", $1 + $2}' "$timing")
{
    echo "Recorded run $name"
    echo "Command: signoff sim $config $bench --corner $corner $*"
    echo "View: $view"
    echo "Exit status: $status"
    echo "CPU time: $cpu s, ngspice and signoff together"
    echo
    grep -v '^Not a sign-off' "$log"
} >"$out"
cat "$log" >&2
rm -f "$log" "$timing"
exit $status
