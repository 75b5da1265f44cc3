#!/usr/bin/env bash
# Model bench

set -euo pipefail
bench=model
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/env.sh" "$@"
cd "$run_dir"

fail() { echo "error: $*" >&2; exit 1; }
say() { echo "model $corner: $*" >&2; }

model=${NAHIR_MODEL:-$root/build/model/nahir_model}
[ -x "$model" ] || fail "$model is missing; run make build"

# Measure the blocks at this corner and write the parameter file, or take them from the loop
# bench of the same sign-off run
source "$here/../lib/share.sh"
blocks=$(shared_folder blocks "$header" "$netlist")
say "block runs in $blocks"
shared_run "$blocks" env SIGNOFF_DIR="$blocks" SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$netlist" \
    SIGNOFF_CORNER="$corner" bash "$here/blocks.sh" "$corner" || fail "the block runs failed, see $blocks"
params=$blocks/nahir.params
[ -s "$params" ] || fail "no parameter file in $blocks"

# Run the model: the N sweep, then fractional mode at N = 27.9
status=0
say "model: N sweep"
if ! "$model" --params "$params" --sweep > sweep.txt 2> sweep.log; then
    echo "error: the model's sweep failed, see $run_dir/sweep.log:" >&2
    grep -iE 'error|out of' sweep.log | head -5 >&2 || true
    status=1
fi
say "model: fractional mode at N = 27.9"
if ! "$model" --params "$params" --mode frac --ndiv 27.9 --ref 150e6 --step-phase 0.015 > fractional.txt 2> fractional.log; then
    echo "error: the model's fractional run failed, see $run_dir/fractional.log:" >&2
    grep -iE 'error' fractional.log | head -5 >&2 || true
    status=1
fi

# Check that every band the model locked in has a curve of its own, because a band without one
# borrows the shape of its neighbour and its Kvco is then not measured
whole_bands=$(awk '$1 == "osc" { rows[$2]++ } END { for (band in rows) if (rows[band] >= 6) print band }' "$params")
used_bands=$({ awk '$2 ~ /^(searched|landing[-+])$/ { print $3 }' sweep.log
    awk -F' = ' '$1 == "lock_band" { print $2 }' fractional.txt; } | sort -un)
if [ -z "$used_bands" ]; then
    echo "error: the model's output names no lock band" >&2
    status=1
fi
for band in $used_bands; do
    if grep -qx "$band" <<< "$whole_bands"; then
        say "model: lock band $band has its own curve"
    else
        echo "error: the model locked in band $band, which has no measured curve in $params" >&2
        status=1
    fi
done

# Print each figure once, the loop's from the sweep and the rest from the fractional run,
# failing on a missing or unreadable one
for entry in sweep:bw_min_mhz sweep:bw_max_mhz sweep:peaking_db fractional:jitter_ps \
    fractional:lock_time_us fractional:frac_spur_dbc; do
    name=${entry#*:}
    value=$(awk -F' = ' -v name="$name" '$1 == name { print $2 }' "${entry%%:*}.txt" | tail -1)
    if ! [[ $value =~ ^-?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "error: the model gave no number for $name" >&2
        status=1
        continue
    fi
    echo "$name = $value"
done
print_processor_minutes
exit $status
