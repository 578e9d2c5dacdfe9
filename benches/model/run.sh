#!/usr/bin/env bash
# Block characterisation at one corner, then the loop model (model) or the step comparison (compare)
set -euo pipefail

mode=${1:-}
case "$mode" in
  model|compare) ;;
  *) echo "usage: bash benches/model/run.sh model|compare" >&2; exit 2 ;;
esac

root=$(pwd)
here=$root/benches/model
python=/usr/bin/python3

fail() {
  echo "run.sh $mode: $*" >&2
  exit 1
}

# environment
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
  [ -n "${!name:-}" ] || fail "$name is not set; run this through signoff"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/analog/vcdl.spice" "$root/benches/start_bands.txt"; do
  [ -f "$file" ] || fail "$file is missing"
done
command -v ngspice >/dev/null || fail "ngspice is not installed"
[ -x "$python" ] || fail "$python is missing"

band=$(awk -v corner="$SIGNOFF_CORNER" '$1 == corner { print $2 }' "$root/benches/start_bands.txt")
[[ "$band" =~ ^[0-9]+$ ]] || fail "benches/start_bands.txt has no band for corner $SIGNOFF_CORNER"

work=$SIGNOFF_DIR/charac
rm -rf "$work"
mkdir -p "$work"
params=$SIGNOFF_DIR/bridl.params

# One deck a run. A run fails on a non-zero exit, on any error line and on a measure that failed,
# because ngspice keeps a failed measure's old value. The line and pfd decks stop on a breakpoint, which
# ngspice reports as an interrupted simulation, so only an interruption by an error counts.
simulate() {
  local deck=$1
  local log=$work/${deck%.sp}.log
  if ! (cd "$work" && /usr/bin/time -a -o cpu.txt -f "$deck %U %S" nice -n "$niceness" ngspice -b "$deck" > "$log" 2>&1); then
    tail -20 "$log" >&2
    fail "ngspice stopped on $deck (log: $log)"
  fi
  if grep -E -i -n '^ *error|failed!|interrupted due to error|aborted|timestep too small|singular matrix' "$log" >&2; then
    fail "$deck reported an error (log: $log)"
  fi
}

# The plain Newton start never converges on these circuits and only adds a hundred iterations before
# gmin stepping, so every operating point goes straight to gmin stepping.
cat > "$work/common.inc" <<EOF
* corner $SIGNOFF_CORNER, from signoff
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/analog/vcdl.spice
.options noopiter
EOF
# A drawn line arrives flat, so the kit inverter that drives P0 in the detector and sampler decks
# comes from the kit's library.
if ! grep -qi '^\.subckt[[:space:]]\+sky130_fd_sc_hd__inv_8[[:space:]]' "$SIGNOFF_NETLIST"; then
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> "$work/common.inc"
fi

# Decks that need no other deck's result run beside the chain that does, each its own single-threaded
# ngspice, so a run's time is its longest chain: currents, then the line points, then the lock runs.
# The CPU time is the same as one after another.
declare -A jobs=()
start() {
  simulate "$1" &
  jobs[$!]=$1
}
# waits for the given jobs, or for every job left
finish() {
  local pids=("$@") pid failed=""
  [ ${#pids[@]} -gt 0 ] || pids=("${!jobs[@]}")
  for pid in "${pids[@]}"; do
    wait "$pid" || failed="$failed ${jobs[$pid]}"
    unset "jobs[$pid]"
  done
  [ -z "$failed" ] || fail "failed:$failed"
}
# a failed step leaves no deck running behind it
trap 'kill "${!jobs[@]}" 2>/dev/null || true' EXIT

# The compare bench's transistor loop needs no block measurement, so it runs beside them. It is the
# bench's longest chain, so on a loaded machine the block measurements give way to it.
niceness=0
if [ "$mode" = compare ]; then
  niceness=10
  bash "$here/compare.sh" transistors "$band" &
  jobs[$!]="the transistor loop"
fi

# block measurements
cp "$here/line_circuit.inc" "$work/"
"$python" "$here/charac.py" plan "$work" --band "$band" --vdd "$SIGNOFF_VDD" || fail "plan"
for deck in loopfilter pfd sampler; do
  start $deck.sp
done
simulate currents.sp

"$python" "$here/charac.py" line "$work" || fail "choosing the line points"
points=()
for deck in "$work"/line_[0-9]*.sp; do
  start "$(basename "$deck")"
  points+=($!)
done
[ ${#points[@]} -gt 0 ] || fail "no line deck was written"
finish "${points[@]}"
cat "$work"/line_[0-9]*.log > "$work/line.log"

"$python" "$here/charac.py" lock "$work" || fail "choosing the lock point"
for deck in static lock_a lock_b; do
  start $deck.sp
done
finish
cat "$work/lock_a.log" "$work/lock_b.log" > "$work/lock.log"
"$python" "$here/charac.py" params "$work" --corner "$SIGNOFF_CORNER" --temp "$SIGNOFF_TEMP" \
  --out "$params" \
  --comment "written by bash benches/model/run.sh $mode at corner $SIGNOFF_CORNER" \
  --comment "block measurements through the corner's signoff header and netlist" \
  || fail "writing $params"

# The step comparison needs no noise tables, so only the model bench makes them.
if [ "$mode" = compare ]; then
  exec bash "$here/compare.sh" model "$params" "$band"
fi

[ -f "$root/benches/noise/run.sh" ] || fail "benches/noise/run.sh is missing, so the noise tables can't be made"
bash "$root/benches/noise/run.sh" "$params" || fail "the noise script failed"
model=$root/build/model/bridl_model
[ -x "$model" ] || fail "$model is missing; build the model first"
"$model" figures --params "$params" || fail "the model failed on $params"
