#!/bin/bash
# Spacing bench: builds the corner's deck around benches/spacing/spacing.sp and runs it
set -euo pipefail

root=$(pwd)
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# start band of the corner
band=$(awk -v corner="$corner" '!/^#/ && $1 == corner {print $2}' "$root/benches/start_bands.txt")
if ! [[ "$band" =~ ^([0-9]|1[0-5])$ ]]; then
    echo "spacing: no start band 0 to 15 for corner '$corner' in benches/start_bands.txt" >&2
    exit 1
fi

# nominal lock point in the start band and the line's speed-up a volt there
# The search only starts from them, so a stale entry costs a run or two, never a wrong figure.
case $corner in
    tt) vstart=0.9705 speed=0.5 ;;
    ss) vstart=1.0438 speed=0.35 ;;
    ff) vstart=0.7535 speed=0.4 ;;
    *)  vstart=0.85 speed=0.33 ;;
esac

# figures from the sixth wavefront, the seventh at ff, where P0's period still moves by 0.9 ps on the sixth
final_wave=6
if [ "$corner" = ff ]; then
    final_wave=7
fi

# a mismatch sample starts with a short run
first_wave=$final_wave
if [ -n "${SIGNOFF_SEED:-}" ]; then
    first_wave=4
fi

# deck
# Blocks that the netlist does not bring come from analog/. The drawn line's own configuration lists
# the line alone, so its bench takes the bias, regulator, splitter, DAC, replica and filter from there.
deck=$folder/spacing.sp
{
    echo "Bridl spacing bench at $corner, band $band${SIGNOFF_SEED:+, mismatch seed $SIGNOFF_SEED}"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    for block in vcdl bias vreg refbuf coarse_dac replica loopfilter; do
        if ! grep -qi "^\.subckt[[:space:]]\+$block[[:space:]]" "$netlist"; then
            echo ".include \"$root/analog/$block.spice\""
        fi
    done
    if ! grep -qi '^\.subckt[[:space:]]\+sky130_fd_sc_hd__inv_1[[:space:]]' "$netlist"; then
        echo ".include \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
    fi
    echo ".param band=$band code0=$((band & 1)) code1=$((band >> 1 & 1)) code2=$((band >> 2 & 1)) code3=$((band >> 3 & 1))"
    echo ".param vctrl_start=$vstart speed_start=$speed first_wave=$first_wave final_wave=$final_wave"
    tail -n +2 "$root/benches/spacing/spacing.sp"
} > "$deck"

# run
cd "$folder"
if ! ngspice -b spacing.sp > spacing.log 2>&1; then
    echo "spacing: ngspice failed, see $folder/spacing.log" >&2
    tail -n 5 spacing.log >&2
    exit 1
fi

# A failed measure is expected while the search brackets the control voltage and looks for lost
# pulses, so only other errors void the run.
if grep -Ei '^[[:space:]]*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error' spacing.log \
        | grep -Eiv '^[[:space:]]*error: measure ' > errors.txt; then
    echo "spacing: ngspice reported errors, see $folder/spacing.log" >&2
    head -n 3 errors.txt >&2
    exit 1
fi

# figures
grep -E '^[a-z0-9_]+ = ' spacing.log > figures.txt || true
cat figures.txt
if grep -Eq '^(no lock|search failed): ' spacing.log; then
    echo "spacing: $(grep -E -m 1 '^(no lock|search failed): ' spacing.log) (band $(awk '$1 == "band" {print $3}' figures.txt), see $folder/spacing.log)" >&2
    exit 1
fi
for name in spacing_error_ps search_error_ps vctrl_v p0_period_spread_ps buffer_delay_p0_ps buffer_delay_p8_ps; do
    value=$(awk -v name="$name" '$1 == name {print $3}' figures.txt)
    if ! [[ "$value" =~ ^-?[0-9] ]]; then
        echo "spacing: $name is '${value:-missing}', see $folder/spacing.log" >&2
        exit 1
    fi
done

# The window must be settled and finely stepped, which P0's period shows.
spread=$(awk '$1 == "p0_period_spread_ps" {print $3}' figures.txt)
if ! awk -v spread="$spread" 'BEGIN {exit !(spread < 1)}'; then
    echo "spacing: P0's period spreads by $spread ps around the measured wavefront (1 ps at most)" >&2
    exit 1
fi
