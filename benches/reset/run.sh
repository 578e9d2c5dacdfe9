#!/usr/bin/env bash
# Reset test of the controller in Icarus. Usage: run.sh [build folder [gate-level netlist]]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

if [ $# -ge 1 ]; then
  work=$1
  mkdir -p "$work"
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(mktemp -d "$SIGNOFF_DIR/reset.XXXXXX")
else
  echo "run.sh: give a build folder, or run under signoff" >&2
  exit 2
fi

# Device under test: the RTL, or a netlist on the kit's cell models
if [ $# -ge 2 ]; then
  [ -s "$2" ] || { echo "run.sh: no netlist at $2" >&2; exit 1; }
  models=${PDK_ROOT:?PDK_ROOT must point at the kit}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  design=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$2" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
else
  design=("$root"/rtl/*.sv)
fi

# The RTL carries no timescale of its own, so that warning is off.
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" -s reset_tb \
  "$root/benches/reset/reset_tb.sv" "${design[@]}"

# vvp exits 0 after $finish, so a run that never prints the figure must fail here
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9]\+$' "$work/reset.log"
