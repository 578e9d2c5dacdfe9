#!/usr/bin/env bash
# Datasheet plots from a copy of one sign-off run
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
python=${PLOT_PYTHON:-python3}
corners="tt ss ff"
usage="usage: draw.sh collect PROJECT_ROOT DATA_DIR | draw.sh draw DATA_DIR RUN_NAME"

fail() {
    echo "draw.sh: $*" >&2
    exit 1
}

# The copy holds waveforms, the GDS and the run's model binary, so DATA_DIR must lie outside the project.
collect() {
    local project=$1 data=$2 spec corner n file
    spec=$project/build/signoff/bridl/spec
    [ -d "$spec" ] || fail "no run folders in $spec"
    mkdir -p "$data"
    case $(cd "$data" && pwd)/ in
        "$root"/* | "$project"/*) fail "$data lies inside a project" ;;
    esac

    # reports of both configurations
    cp "$project/build/signoff/bridl/report.json" "$data/bridl_report.json"
    cp "$spec/table.md" "$data/bridl_table.md"
    cp "$project/build/signoff/vcdl/report.json" "$data/vcdl_report.json"
    cp "$project/build/signoff/vcdl/spec/table.md" "$data/vcdl_table.md"

    # benches at each corner
    for corner in $corners; do
        mkdir -p "$data/$corner"
        cp "$spec/vcdl/$corner/run.log" "$data/$corner/vcdl_run.log"
        cp "$spec/loop/$corner/loop.dat" "$data/$corner/loop.dat"
        cp "$spec/loop/$corner/command.log" "$data/$corner/loop_command.log"
        cp "$spec/model/$corner/bridl.params" "$data/$corner/bridl.params"
        cp "$spec/model/$corner/command.log" "$data/$corner/model_command.log"
        cp "$spec/pfd/$corner/run.log" "$data/$corner/pfd_run.log"
        cp "$spec/cp/$corner/run.log" "$data/$corner/cp_run.log"
        cp "$spec/spacing/$corner/figures.txt" "$data/$corner/spacing_figures.txt"
    done

    # mismatch samples, a missing folder stays missing
    for n in $(seq 1 20); do
        [ -d "$spec/spacing/tt_sample_$n" ] || continue
        mkdir -p "$data/spacing/tt_sample_$n"
        for file in figures.txt spacing.log command.log; do
            if [ -f "$spec/spacing/tt_sample_$n/$file" ]; then
                cp "$spec/spacing/tt_sample_$n/$file" "$data/spacing/tt_sample_$n/"
            fi
        done
    done

    cp "$project/build/layout/vcdl.gds" "$data/vcdl.gds"
    cp "$project/build/model/bridl_model" "$data/bridl_model_of_run"
}

draw() {
    local data=$1 run=$2 corner model=$root/build/model/bridl_model
    [ -d "$data" ] || fail "no data folder $data"
    [ -x "$model" ] || fail "no $model (make model)"

    for corner in $corners; do
        "$python" "$here/plot.py" tuning "$data/$corner/vcdl_run.log" "$here/tuning_$corner.png" \
            "$corner, vcdl bench on the extracted line, $run"
        "$python" "$here/plot.py" lock "$data/$corner/loop.dat" "$here/lock_$corner.png" \
            "$corner, loop bench on the extracted line, $run"
    done

    # cold start and phase noise
    # Both rerun the model on the model bench's own parameter file, the noise with the run's own binary, so
    # their figures can be held against the bench's log.
    "$model" trace --params "$data/tt/bridl.params" --ref-mhz 250 --out "$data/tt/cold_start_250.txt" \
        > "$data/tt/trace_figures.txt"
    "$python" "$here/plot.py" cold "$data/tt/cold_start_250.txt" "$here/cold_start_tt.png" \
        "tt, loop model on the model bench's parameters, $run"
    if ! "$data/bridl_model_of_run" figures --params "$data/tt/bridl.params" --noise-csv "$data/tt/noise.csv" \
            > "$data/tt/figures_rerun.txt"; then
        echo "draw.sh: bridl_model figures left a figure out, see $data/tt/figures_rerun.txt" >&2
    fi
    "$python" "$here/phase_noise.py" "$data/tt/noise.csv" tt "model bench at tt, $run" > /dev/null

    "$python" "$here/plot.py" spacing "$data/spacing" "$here/spacing_mismatch_tt.png" \
        "spacing bench on the extracted line, seeds 1 to 20, $run"
    "$python" "$root/layout/plot.py" "$data/vcdl.gds" "$here/layout_vcdl.png" "$run"
}

case ${1:-} in
    collect) [ $# -eq 3 ] || fail "$usage"; collect "$2" "$3" ;;
    draw) [ $# -eq 3 ] || fail "$usage"; draw "$2" "$3" ;;
    *) fail "$usage" ;;
esac
