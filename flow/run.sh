#!/usr/bin/env bash
# usage: flow/run.sh [WORK]   (WORK defaults to the project's build/flow)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "run.sh: missing tool: $tool"; exit 1; }
done
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# a fresh run each time: the flow's make would keep stale results
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*.log
"${orfs[@]}" finish

# the final odb timed with one corner loaded at a time, from the flow's own lists
results="$("${orfs[@]}" -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')"
for corner in slow fast; do
  var="${corner^^}_LIB_FILES"
  libs="$("${orfs[@]}" -s "print-$var" | sed -n "s/^$var: //p")"
  [ -n "$libs" ] || { echo "run.sh: the flow has no $var"; exit 1; }
  STA_LIB="$libs" STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
  STA_SDC="$root/flow/constraint.sdc" \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { echo "run.sh: STA at the $corner corner failed:"; tail -5 "$work/sta_$corner.log"; exit 1; }
  grep '^worst slack' "$work/sta_$corner.log" | sed "s/^/$corner: /"
done
