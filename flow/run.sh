#!/bin/bash
# Controller through the stock ORFS flow, then its figures at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# CI runs with an empty HOME, and the flow's tools want somewhere to write
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
  export HOME=$work/home
  mkdir -p "$HOME"
fi

export ESSTASH_SDC=$root/flow/esstash_ctrl.sdc
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/esstash_ctrl/base
logs=$work/logs/ihp-sg13g2/esstash_ctrl/base
start=$(date +%s)

fail() {
  echo "flow failed: $1" >&2
  exit 1
}

# whole run every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "ORFS stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# detailed-route violations after the final route
route_json=$logs/5_2_route.json
[ -s "$route_json" ] || fail "$route_json is missing"
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$route_json") \
  || fail "no violation count in $route_json"

# one corner's Liberty at a time
timing() {
  CORNER_LIB=$lib/$2 RESULTS=$results \
    openroad -no_splash -no_init -threads 2 -exit "$root/flow/figures.tcl" > "$work/figures_$1.log" 2>&1 \
    || fail "timing at the $1 corner, see $work/figures_$1.log"
}
timing slow sg13g2_stdcell_slow_1p08V_125C.lib
timing fast sg13g2_stdcell_fast_1p32V_m40C.lib

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
pick() {
  local value
  value=$(awk -v key="$2" '$1 == "figure" && $2 == key { print $3 }' "$work/figures_$1.log" | tail -n 1)
  [[ $value =~ $number ]] || fail "no $2 figure in $work/figures_$1.log"
  echo "$value"
}
setup=$(pick slow setup)
hold=$(pick fast hold)
area=$(pick slow core_area)

echo "flow wall time $(( $(date +%s) - start )) s"
echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup"
echo "hold_slack_fast_ns = $hold"
echo "core_area_um2 = $area"
