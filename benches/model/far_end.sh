#!/usr/bin/env bash
# Block runs of the model bench at the far end of the temperature range
#
# The band search and the amp calibration end at the corner's temperature, and the codes are then
# held while the chip warms or cools. run.sh calls this with FAR_TEMPERATURE, the far end where
# the lower landing end is reached, FAR_BANDS, the bands whose lower landing ends give the
# least bandwidth at the corner, the lowest first, and CORNER_BLOCKS, the folder of the corner's
# block runs. The runs at that temperature are the bands' curves at the corner's searched amp
# code, the low vtune step of the first band, the pump's currents and the filter. The pump's
# charge is the corner's, scaled by the currents (params.py far-write).

set -euo pipefail
bench=model
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/env.sh" "$@"
cd "$run_dir"

say() { echo "model $corner at ${FAR_TEMPERATURE:-?} C: $*" >&2; }
fail() { echo "error: $*" >&2; exit 1; }

python=${PYTHON_EXE:-python3}
far_temperature=${FAR_TEMPERATURE:?}
far_bands=${FAR_BANDS:?}
corner_params=${CORNER_BLOCKS:?}/nahir.params
[ -s "$corner_params" ] || fail "no parameter file in $CORNER_BLOCKS"
[[ $far_temperature =~ ^-?[0-9]+$ ]] || fail "far end temperature '$far_temperature' is not a whole number"
nominal_frequency=4.2e9
osc_amp=16
far_vtunes="0.35 0.4 0.45 0.5 0.55 0.6"
max_jobs=4

# the corner's header at the far temperature
grep -q '^\.temp ' "$header" || fail "no temperature in $header"
sed "s/^\.temp .*/.temp $far_temperature/" "$header" > far_header.spice
header=$run_dir/far_header.spice
supply=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$header")
[ -n "$supply" ] || fail "no vdd in $header"

source "$here/oscillator.sh"
source "$here/pump.sh"
source "$here/../lib/share.sh"
source "$here/groups.sh"

# the corner's target band and searched amp code, and each band's frequency at 0.6 V
read -r corner_band curve_amp < <(sed -n 's/^# The oscillator.s answer to a .* at band \([0-9]*\) and amp code \([0-9]*\),.*/\1 \2/p' \
    "$corner_params" | head -1) || true
[ -n "${curve_amp:-}" ] || fail "$corner_params names no target band and amp code"
band_frequency() {
    awk -v band="$1" '$1 == "osc" && $2 == band && $3 == 0.6 { printf "%.6e", $4 * 0.95 }' "$corner_params"
}

say "curves of bands $far_bands at amp code $curve_amp, and the low vtune step of band ${far_bands%% *}"
rm -f ./*.cpu
echo "bands $far_bands amp $curve_amp" > far.key
cell_netlist "vco_core vco_tail ampdet div2" "$netlist" > oscillator_cells.spice
take_group far_oscillator "$header" oscillator_cells.spice far.key || {
    for band_code in $far_bands; do
        lowest=$(band_frequency "$band_code")
        [ -n "$lowest" ] || fail "no frequency of band $band_code at 0.6 V in $corner_params"
        points=()
        for vtune in $far_vtunes; do
            points+=("$band_code:$vtune:$curve_amp")
        done
        osc_deck "curve of band $band_code at $far_temperature C" "$lowest" "${points[@]}" > curve$band_code.cir
    done
    target_band=${far_bands%% *}
    step_size=$(awk '/^\.param vtune_start=/ { sub(/.*vtune_step=/, ""); print $1 }' "$here/osc_step.sp")
    osc_step_deck "$step_low_start" "$step_size" osc_step_low.txt > osc_step_low.cir \
        && osc_step_deck "$step_low_start" 0 osc_step_low_reference.txt > osc_step_low_reference.cir \
        || fail "benches/model/osc_step.sp lacks a setting or its output"
}
cell_netlist "cpbias cpsw" "$netlist" > pump_cells.spice
take_group far_pump "$header" pump_cells.spice || pump_static_deck > pump_static.cir
cell_netlist lf "$netlist" > filter_cells.spice
take_group far_filter "$header" filter_cells.spice || filter_deck > filter.cir

# Run the groups to make, longest first
decks=()
group_made far_oscillator && decks+=(osc_step_low osc_step_low_reference)
if group_made far_oscillator; then
    for band_code in $far_bands; do
        decks+=("curve$band_code")
    done
fi
group_made far_pump && decks+=(pump_static)
group_made far_filter && decks+=(filter)
say "runs to make: ${made_groups[*]:-none}"
run_decks "${decks[@]}" || fail "a run at $far_temperature C failed"
group_made far_oscillator && store_group far_oscillator far.key curve[0-9]*.* osc_step_low*
group_made far_pump && store_group far_pump pump_static.* pump_up.txt pump_dn.txt
group_made far_filter && store_group far_filter filter.* filter_ac.txt

# Write the far end's parameter file
"$python" "$here/params.py" far-write --corner "$corner" --corner-params "$corner_params" \
    --osc-bench "$root/benches/osc" --temperature "$far_temperature" --target-band "${far_bands%% *}" \
    --amp-code "$curve_amp" --output far.params || fail "the far end's parameter file was not written"
for file in *.cpu; do
    [ -f "$file" ] || continue
    awk -v name="${file%.cpu}" 'NF == 2 { sum += $1 + $2 } END { printf "%s %.2f\n", name, sum / 60 }' "$file"
done | awk '{ line = line sep $0; sep = ", " } END { print line }' | while read -r line; do say "processor-minutes by run: $line"; done
say "done"
