#!/usr/bin/env bash
# Model against transistors on a lasting reference period step from 4.0 to 4.2 ns
# usage: compare.sh transistors BAND, then compare.sh model PARAMS BAND (from run.sh compare, inside a
# signoff command bench)
set -euo pipefail

usage() {
  echo "usage: compare.sh transistors BAND | compare.sh model PARAMS BAND" >&2
  exit 2
}
[ $# -ge 1 ] || usage
part=$1
case $part in
  transistors) [ $# -eq 2 ] || usage; band=$2 ;;
  model) [ $# -eq 3 ] || usage; params=$2; band=$3 ;;
  *) usage ;;
esac
root=$(pwd)
here=$root/benches/model
python=/usr/bin/python3

fail() {
  echo "compare.sh: $*" >&2
  exit 1
}

# The transistor run holds its pump off for its first 12 cycles, while the line starts, and then has
# 24 cycles in lock before the step, since it starts some 10 to 40 ps off the model's lock point and the
# comparison takes each record from the mean of its last 10 cycles before the step. Both records run 30
# cycles past the step, more than twice the 1/e settling time of either.
model_step=20
transistor_step=36
cycles_after=30

# The transistor run starts from the table's vctrl, so that it can run beside the block measurements that
# the model needs.
table=$root/benches/model/compare_start.txt
[ -f "$table" ] || fail "$table is missing"
start=$(awk -v corner="$SIGNOFF_CORNER" '!/^#/ && $1 == corner { print $2 }' "$table")
[[ "$start" =~ ^[0-9]*\.?[0-9]+$ ]] || fail "$table has no start vctrl for corner $SIGNOFF_CORNER"

if [ "$part" = transistors ]; then
  [ -f "$root/benches/loop/compare.sh" ] || fail "benches/loop/compare.sh is missing, so there is no transistor run"
  bash "$root/benches/loop/compare.sh" "$start" "$band" $transistor_step "$SIGNOFF_DIR/transistor_step.txt" \
    $cycles_after || fail "the transistor loop run failed"
  exit 0
fi

model=$root/build/model/bridl_model
[ -x "$model" ] || fail "$model is missing; build the model first"

# model
"$model" step --params "$params" --band "$band" --out "$SIGNOFF_DIR/model_step.txt" \
  --step-cycle $model_step --cycles $((model_step + cycles_after)) > "$SIGNOFF_DIR/model_step.log" \
  || { cat "$SIGNOFF_DIR/model_step.log" >&2; fail "the model's step failed"; }
vctrl=$(awk '$1 == "lock_vctrl_v" && $2 == "=" { print $3 }' "$SIGNOFF_DIR/model_step.log")
[[ "$vctrl" =~ ^[0-9]*\.?[0-9]+$ ]] || fail "the model printed no lock_vctrl_v"
awk '($1 == "lock_vctrl_v" || $1 == "lock_error_ps") && $2 == "=" { print "model_" $0 }' "$SIGNOFF_DIR/model_step.log"

awk -v model="$vctrl" -v start="$start" 'BEGIN { d = model - start; exit !(d <= 0.01 && d >= -0.01) }' \
  || fail "the model locks at $vctrl V, more than 10 mV from the transistor run's start $start V; update $table"
[ -f "$SIGNOFF_DIR/transistor_step.txt" ] || fail "the transistor run left no transistor_step.txt"

"$python" "$here/charac.py" compare "$SIGNOFF_DIR/model_step.txt" "$SIGNOFF_DIR/transistor_step.txt" \
  --model-step $model_step || fail "the records could not be compared"
