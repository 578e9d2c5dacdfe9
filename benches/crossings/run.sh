#!/usr/bin/env bash
# Block benches at the crossings, four simulations at a time: make crossings
set -euo pipefail

config=${1:?usage: run.sh CONFIG}
sweep=$(dirname "$config")
runs=$sweep/runs
corners=$(sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"$/\1/p' "$(dirname "$0")/corners.toml")
[ -n "$corners" ] || { echo "crossings: no corner in benches/crossings/corners.toml" >&2; exit 1; }
# longest first, so that the short benches fill in behind them
benches="vcdl cp loopfilter vreg pfd sampler outbuf refbuf div4 bias"
workers=4

[ -f "$config" ] || { echo "crossings: $config is missing" >&2; exit 1; }
[ -f build/layout/vcdl.spice ] || { echo "crossings: build/layout/vcdl.spice is missing; run make layout" >&2; exit 1; }

# one bench at one corner, in its own folder
# signoff sim exits 1 on a missed row as well as on a failed run, so the status is kept and read later.
one() {
  local corner=$1 bench=$2
  local folder=$runs/$corner/$bench
  rm -rf "$folder"
  mkdir -p "$folder"
  local status=0
  /usr/bin/time -f '%e %U %S' -o "$folder/time" \
    signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$folder/signoff" \
    > "$folder/sim.out" 2>&1 || status=$?
  echo "$status" > "$folder/status"
  echo "crossings: $bench at $corner, exit $status, $(cat "$folder/time") s wall, user, system"
}

rm -rf "$runs"
mkdir -p "$runs"
{
  echo "commit $(git rev-parse --short HEAD)"
  echo "changed $(git status --porcelain -- analog benches layout signoff Makefile | wc -l)"
  echo "start $(date -u '+%Y-%m-%d %H:%M:%S')"
} > "$sweep/sweep.txt"
begin=$(date +%s)

for bench in $benches; do
  for corner in $corners; do
    while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do
      wait -n || true
    done
    one "$corner" "$bench" &
  done
done
wait

{
  echo "end $(date -u '+%Y-%m-%d %H:%M:%S')"
  echo "wall $(( $(date +%s) - begin ))"
} >> "$sweep/sweep.txt"
