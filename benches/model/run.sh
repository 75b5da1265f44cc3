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

# The lower landing end at the far end of the temperature range, where the codes found at the
# corner are held: the bands whose lower landing ends give the least bandwidth at the corner
# are run there, when the target band stands higher there than at the corner
far_temperature=$(cd "$blocks" && "${PYTHON_EXE:-python3}" "$here/params.py" far-temperature --corner-params nahir.params \
    --osc-bench "$root/benches/osc" --temperature "$(awk '$1 == "temp_c" { print $2 }' "$params")") \
    || fail "the far end of the temperature range was not found"
far=()
if [ -n "$far_temperature" ]; then
    "$model" --params "$params" --sweep > sweep_corner.txt 2> sweep_corner.log || true
    far_bands=$(awk '$2 == "landing-" && NF == 8 { print $3, $7 }' sweep_corner.log | sort -k2,2g \
        | awk '!seen[$1]++ { print $1 }' | head -3 | tr '\n' ' ')
    [ -n "$far_bands" ] || fail "the corner's sweep gave no lower landing end, see $run_dir/sweep_corner.log"
    say "far end: bands $far_bands at $far_temperature C"
    mkdir -p "far$far_temperature"
    env SIGNOFF_DIR="$run_dir/far$far_temperature" SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$netlist" \
        SIGNOFF_CORNER="$corner" FAR_TEMPERATURE="$far_temperature" FAR_BANDS="$far_bands" CORNER_BLOCKS="$blocks" \
        bash "$here/far_end.sh" "$corner" || fail "the runs at $far_temperature C failed, see $run_dir/far$far_temperature"
    far=(--far-end "far$far_temperature/far.params")
else
    say "far end: no drift run hotter than the corner stands above its frequency there, so no run"
fi

# Run the model: the N sweep, then fractional mode at each judged N
status=0
say "model: N sweep"
if ! "$model" --params "$params" --sweep "${far[@]}" > sweep.txt 2> sweep.log; then
    echo "error: the model's sweep failed, see $run_dir/sweep.log:" >&2
    grep -E '^nahir_model' sweep.log | head -20 >&2 || true
    status=1
fi
{ grep -E '^(bw_min|bw_max|peaking) ' sweep.log || true; } | while read -r line; do say "model: sweep's $line"; done

# The fractional runs step the reference by 0.015 cycles (100 ps), which keeps the PFD's
# pulses inside the late threshold at every N
judged_n="27.33 27.9 27.998 28.002 28.67"
for n in $judged_n; do
    say "model: fractional mode at N = $n"
    if ! "$model" --params "$params" --mode frac --ndiv "$n" --ref 150e6 --step-phase 0.015 \
        > "fractional-$n.txt" 2> "fractional-$n.log"; then
        echo "error: the model's fractional run at N = $n failed, see $run_dir/fractional-$n.log:" >&2
        grep -E '^nahir_model' "fractional-$n.log" | head -5 >&2 || true
        status=1
    fi
    say "model: N = $n: $(awk -F' = ' '$1 ~ /^(lock_band|lock_time_us|lock_abs_error_ps|static_error_ps|jitter_ps|jitter_mash_folded_ps|frac_spur_dbc)$/ {
        printf "%s%s %s", sep, $1, $2; sep = ", " }' "fractional-$n.txt")"
done

# Check that every band the model locked in has a curve of its own, because a band without one
# borrows the shape of its neighbour and its Kvco is then not measured
whole_bands=$(awk '$1 == "osc" { rows[$2]++ } END { for (band in rows) if (rows[band] >= 6) print band }' "$params")
used_bands=$({ awk '$2 ~ /^(searched|landing[-+])$/ { print $3 }' sweep.log
    for n in $judged_n; do
        awk -F' = ' '$1 == "lock_band" { print $2 }' "fractional-$n.txt"
    done; } | sort -un)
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

# read one figure from a model output, failing on a missing or unreadable one
figure() {
    local value
    value=$(awk -F' = ' -v name="$1" '$1 == name { print $2 }' "$2" | tail -1)
    if ! [[ $value =~ ^-?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "error: the model gave no number for $1 in $run_dir/$2" >&2
        return 1
    fi
    echo "$value"
}

# Print the sweep's figures, then the largest of each fractional figure over the judged N
for name in bw_min_mhz bw_max_mhz peaking_db landing_out_of_reach osc_residue_mhz; do
    value=$(figure "$name" sweep.txt) || { status=1; continue; }
    echo "$name = $value"
done
for name in jitter_ps jitter_mash_folded_ps lock_time_us lock_abs_error_ps frac_spur_dbc; do
    worst=""
    worst_n=""
    for n in $judged_n; do
        value=$(figure "$name" "fractional-$n.txt") || { status=1; worst=""; break; }
        if [ -z "$worst" ] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a > b) }'; then
            worst=$value
            worst_n=$n
        fi
    done
    [ -n "$worst" ] || continue
    say "model: largest $name at N = $worst_n"
    echo "$name = $worst"
done
print_processor_minutes
exit $status
