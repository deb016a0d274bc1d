#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
variant=base
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# a fresh run, so that no stale report can feed a figure
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/biera_ctrl/$variant
mkdir -p "$work"

# yosys's abc can hang in a session without TERM unless TMPDIR is set and short, which a folder
# inside a sign-off run is not
TMPDIR="$(mktemp -d -t biera_flow.XXXXXX)"
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# one thread: the flow is short, and the convert bench routes the same netlist again to count its
# power, which must come out the same
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=$variant \
    NUM_CORES=1 finish > "$work/make.log" 2>&1 \
    || { tail -n 30 "$work/make.log" >&2; echo "flow failed, see $work/make.log" >&2; exit 1; }

# figures from the flow's own final report (worst over both corners) and the detailed router's log
metrics="$work/logs/sky130hd/biera_ctrl/$variant/6_report.json"
route_log="$work/logs/sky130hd/biera_ctrl/$variant/5_2_route.log"
metric() {
    python3 -c 'import json, sys; print(f"{json.load(open(sys.argv[1]))[sys.argv[2]]:.4f}")' "$metrics" "$1"
}
setup=$(metric finish__timing__setup__ws)
hold=$(metric finish__timing__hold__ws)
violations=$(awk '/Number of violations =/ {value = $NF} END {sub(/\.$/, "", value); print value}' "$route_log")
for figure in "$setup" "$hold" "$violations"; do
    [[ $figure =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "a figure is missing from the flow's reports" >&2; exit 1; }
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
