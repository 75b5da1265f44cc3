#!/bin/bash
# Block benches at the crossings

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
all_blocks=(osc div2 mmd pfd pump vtmon)
crossings=(ss_cold ff_hot_low ss_fast_passives ff_slow_passives)
jobs_at_once=2
results=$root/build/crossings
report=$root/runs/crossings.md

log() { echo "crossings: $*" >&2; }

# read the arguments
usage="usage: run.sh [--jobs 1|2] [BLOCK ...], blocks ${all_blocks[*]}"
blocks=()
while [ $# -gt 0 ]; do
    case $1 in
        --jobs)
            if [ $# -lt 2 ] || ! [[ $2 =~ ^[12]$ ]]; then
                echo "$usage" >&2
                exit 2
            fi
            jobs_at_once=$2
            shift 2 ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *)
            if ! [[ " ${all_blocks[*]} " == *" $1 "* ]]; then
                echo "error: unknown block '$1'" >&2
                echo "$usage" >&2
                exit 2
            fi
            [[ " ${blocks[*]:-} " == *" $1 "* ]] || blocks+=("$1")
            shift ;;
    esac
done

# keep the blocks in their usual order
chosen=" ${blocks[*]:-} "
blocks=()
for block in "${all_blocks[@]}"; do
    if [ "$chosen" = "  " ] || [[ $chosen == *" $block "* ]]; then
        blocks+=("$block")
    fi
done

# check the tools
for tool in ngspice python3; do
    if ! command -v $tool > /dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done

# Clear the variables that would move a bench off the crossing. TEMPERATURE overrides the
# header's temperature, and the SIGNOFF_ ones replace the header, corner and run folder.
unset TEMPERATURE SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP \
    SIGNOFF_VDD SIGNOFF_SEED

# run one bench at one crossing, keeping its figures, progress and exit code
run_one() {
    local block=$1 crossing=$2
    local folder=$results/$block/$crossing start code
    start=$(date +%s)
    CORNER=$crossing bash "$root/benches/$block/run.sh" > "$folder/figures.txt" 2> "$folder/progress.log"
    code=$?
    echo "$code $(( $(date +%s) - start ))" > "$folder/status"
    log "done $block at $crossing (exit code $code, $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }') min, $(grep -cE '^[A-Za-z_][A-Za-z0-9_]* = ' "$folder/figures.txt") figures)"
}

# clear the old results of the chosen blocks
pairs=()
for block in "${blocks[@]}"; do
    for crossing in "${crossings[@]}"; do
        rm -rf "${results:?}/$block/$crossing"
        mkdir -p "$results/$block/$crossing"
        pairs+=("$block:$crossing")
    done
done

# Run the benches. Each bench runs up to two ngspice decks itself, so --jobs 2 means up to four
# simulators at once.
log "${#pairs[@]} runs of ${blocks[*]} at ${crossings[*]}, $jobs_at_once at a time"
count=0
for pair in "${pairs[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs_at_once" ]; do
        wait -n
    done
    count=$((count + 1))
    log "start ${pair%%:*} at ${pair##*:} ($count of ${#pairs[@]})"
    run_one "${pair%%:*}" "${pair##*:}" &
done
wait

# write the report, keeping the sections of the blocks not run
command="make crossings"
if [ "${blocks[*]}" != "${all_blocks[*]}" ]; then
    command="make crossings BLOCKS=\"${blocks[*]}\""
fi
python3 "$root/benches/crossings/report.py" --root "$root" --results "$results" \
    --report "$report" --command "$command" --crossings "${crossings[@]}" --blocks "${blocks[@]}"
