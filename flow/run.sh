#!/usr/bin/env bash
# trim_reg through the stock ORFS flow on sky130hd, then its sign-off figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Synthesis to the routed and filled GDS, then the kit's KLayout DRC deck on it
if ! { "${orfs[@]}" && "${orfs[@]}" drc; } > "$work/flow.log" 2>&1; then
    echo "flow: the ORFS flow failed; the end of $work/flow.log:" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi

# Slack at each corner and violations, from the final database
rm -f "$work/figures.txt"
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" FIGURES="$work/figures.txt" \
        > "$work/report.log" 2>&1; then
    echo "flow: the report failed; see $work/report.log" >&2
    exit 1
fi
for name in slack_slow_ns slack_fast_ns violations; do
    grep -q "^$name = " "$work/figures.txt" 2>/dev/null || { echo "flow: no $name in the report" >&2; exit 1; }
done
cat "$work/figures.txt"
