#!/usr/bin/env bash
# bridl_ctrl through the stock ORFS flow, then the reset test on its routed netlist
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Flow
# OpenROAD takes its thread count from NUM_CORES, and a calling make's -j must not reach ORFS.
unset MAKEFLAGS MFLAGS
export BRIDL_ROOT=$root
export DESIGN_CONFIG=$root/flow/config.mk
export WORK_HOME=$work
export NUM_CORES=2

if ! make --file="$FLOW_HOME/Makefile" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi

reports=$work/reports/sky130hd/bridl_ctrl/base
logs=$work/logs/sky130hd/bridl_ctrl/base
results=$work/results/sky130hd/bridl_ctrl/base
finish=$reports/6_finish.rpt
for file in "$finish" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/6_report.log" \
  "$results/6_final.v" "$results/6_final.def"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# Worst slack of one report_checks section of the final report, over every path group and both corners
worst_slack() {
  awk -v heading="finish report_checks -path_delay $1" '
    /^=+$/ { getline; inside = ($0 == heading); next }
    inside && /slack \((MET|VIOLATED)\)/ {
      if (!found || $1 < worst) worst = $1
      found = 1
    }
    END { if (!found) exit 1; print worst }' "$finish"
}

# Count after a label of the final report
final_count() {
  sed -n "s/^$1 \([0-9]\+\)$/\1/p" "$finish" | grep . || fail "no '$1' in $finish"
}

# Entries of a report that is empty when clean
entries() {
  local count
  count=$(grep -c "$2" "$1" || true)
  if [ -s "$1" ] && [ "$count" -eq 0 ]; then
    fail "$1 is not empty but has no '$2' entry"
  fi
  echo "$count"
}

setup=$(worst_slack max) || fail "no setup path in $finish"
hold=$(worst_slack min) || fail "no hold path in $finish"
slew=$(final_count "max slew violation count")
capacitance=$(final_count "max cap violation count")
fanout=$(final_count "max fanout violation count")
drc=$(entries "$reports/5_route_drc.rpt" '^violation type')
antenna=$(entries "$reports/drt_antennas.log" '^Net: ')

# Size of the routed block
cells=$(awk '/^Cell type report:/ { table = 1; next }
  table && /^  (Fill|Tap) cell/ { skipped += $(NF - 1); next }
  table && /^  Total/ { print $(NF - 1) - skipped; exit }' "$logs/6_report.log")
[ -n "$cells" ] || fail "no cell type report in $logs/6_report.log"
area=$(sed -n 's/^Design area \([0-9.]\+\) um^2 .*/\1/p' "$logs/6_report.log")
[ -n "$area" ] || fail "no design area in $logs/6_report.log"
die=$(awk '/^UNITS DISTANCE MICRONS/ { unit = $4 }
  /^DIEAREA/ { printf "%.1f", ($7 - $3) * ($8 - $4) / unit / unit; exit }' "$results/6_final.def")
[ -n "$die" ] || fail "no die area in $results/6_final.def"

# Reset test on the routed netlist
mkdir -p "$work/reset"
bash "$root/benches/reset/run.sh" "$work/reset" "$results/6_final.v" > "$work/reset/run.log" 2>&1 ||
  fail "the reset test did not run on the netlist, see $work/reset/run.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$work/reset/reset.log")
[ -n "$unknown" ] || fail "no unknown_outputs in $work/reset/reset.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna + slew + capacitance + fanout))"
echo "route_drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "slew_violations = $slew"
echo "capacitance_violations = $capacitance"
echo "fanout_violations = $fanout"
echo "cell_count = $cells"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
echo "netlist_unknown_outputs = $unknown"
