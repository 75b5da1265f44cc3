#!/usr/bin/env bash
# Block runs for the loop model

set -euo pipefail
bench=model
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/env.sh" "$@"
cd "$run_dir"

say() { echo "model $corner: $*" >&2; }
fail() { echo "error: $*" >&2; exit 1; }

python=${PYTHON_EXE:-python3}
meas=$root/build/meas/nahir_meas
for tool in ngspice awk "$python"; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -x "$meas" ] || fail "$meas is missing; run make build"
"$python" -c 'import numpy' 2>/dev/null || fail "$python has no numpy"

supply=${SIGNOFF_VDD:-$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$header")}
[ -n "$supply" ] || fail "no vdd in $header"
temperature=${SIGNOFF_TEMP:-$(awk '/^\.temp / { print $2 }' "$header")}
[ -n "$temperature" ] || fail "no temperature in $header"
nominal_frequency=4.2e9
osc_amp=16
curve_vtunes="0.15 0.25 0.35 0.45 0.55 0.6 0.7 0.85 1.05"
kicks=24
kick_spacing=7
kick_settle=20
kick_steps=60
kick_charge=30e-15
drift_temperatures="-40 27 125"
max_jobs=4

source "$here/oscillator.sh"
source "$here/pump.sh"
source "$here/../lib/share.sh"
source "$here/groups.sh"

# write the modulus states, one a fdiv cycle, the last held
write_states() {
    local file=$1 state=0 count word next bits bit
    shift
    count=$#
    : > "$file"
    for word in "$@"; do
        next=$((state + 1))
        [ $next -ge $count ] && next=$state
        bits=""
        for bit in 4 3 2 1 0; do
            bits="$bits $(( (word >> bit) & 1 ))s"
        done
        echo "$state$bits 0 -> $next" >> "$file"
        state=$next
    done
}

say "run folder $run_dir"
rm -f ./*.cpu

# Measure the PFD on its own bench beside the band survey. The bench runs two decks at once and
# counts as one job, so four ngspice processes run while both go on.
cell_netlist pfd "$netlist" > pfd_cells.spice
pfd_job=""
if ! take_group pfd "$header" pfd_cells.spice; then
    say "pfd: reset overlap and late threshold from the PFD bench"
    mkdir -p pfd
    rm -f pfd.status
    (
        status=0
        SIGNOFF_DIR=$run_dir/pfd SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner \
            timed pfd bash "$root/benches/pfd/run.sh" "$corner" > pfd/figures.txt 2> pfd/progress.log || status=$?
        echo "$status" > pfd.status
    ) &
    pfd_job=$!
fi

# Survey every band at vtune 0.6 V
cell_netlist "vco_core vco_tail ampdet div2" "$netlist" > oscillator_cells.spice
if ! take_group oscillator "$header" oscillator_cells.spice; then
    say "oscillator: every band at vtune 0.6 V, amp code $osc_amp"
    points_low=()
    points_high=()
    for ((code = 0; code < 32; code++)); do
        if ((code < 16)); then
            points_low+=("$code:0.6:$osc_amp")
        else
            points_high+=("$code:0.6:$osc_amp")
        fi
    done
    osc_deck "bands 0 to 15" 3.8e9 "${points_low[@]}" > survey_low.cir
    osc_deck "bands 16 to 31" 3.3e9 "${points_high[@]}" > survey_high.cir
    run_decks survey_low survey_high || fail "the band survey failed"
fi
if [ -n "$pfd_job" ]; then
    wait "$pfd_job" 2>/dev/null || true
    [ "$(cat pfd.status 2>/dev/null)" = 0 ] || fail "the PFD bench failed, see $run_dir/pfd"
    store_group pfd pfd
fi

# read a band's frequency at vtune 0.6 V from the survey, times a factor
band_frequency() {
    awk -v tag="b$1_v0.6_a$osc_amp" -v factor="$2" '$1 == "@" && $2 == tag && $3 == "f_ghz" {
        printf "%.6e", $4 * 1e9 * factor }' survey_low.log survey_high.log
}

# Pick every band that the model's N sweep and its fractional runs can land on
read -r target_band curve_bands <<< "$("$python" "$here/params.py" bands "$root/benches/osc" survey_low.log survey_high.log)" \
    || fail "no band choice from the survey"
[ -n "$curve_bands" ] || fail "no band choice from the survey"
say "oscillator: band $target_band locks N = 27.9; whole curves of bands $curve_bands"
lowest_target=$(band_frequency $target_band 0.95)
[ -n "$lowest_target" ] || fail "no survey frequency for band $target_band"

# read the detector margin of one point from a log
# amp_hi is taken as the sign of the comparator's input margin over the counted cycles. The
# comparator's output is still slewing there, and the calibration reads it after 0.8 us.
point_margin() {
    awk -v tag="$2" '$1 == "@" && $2 == tag && $3 == "margin_v" { print $4; found = 1 }
        END { if (!found) exit 1 }' "$1"
}

# next amp code to probe inside the bracket (low, high): where the straight line through the two
# margins crosses zero, or the middle while one end is still open
next_amp_code() {
    awk -v low="$1" -v high="$2" -v margin_low="$3" -v margin_high="$4" 'BEGIN {
        if (low < 0 || high > 31 || margin_high <= margin_low) {
            code = int((low + high) / 2)
        } else {
            crossing = low + (high - low) * (0 - margin_low) / (margin_high - margin_low)
            code = int(crossing)
            if (code < crossing) code++
        }
        if (code > high - 1) code = high - 1
        if (code < low + 1) code = low + 1
        print code
    }'
}

# Search the amp code where amp_hi sets at the target band, as the calibration does
# The survey's point of the target band is the first probe. The detector's margin grows about
# linearly with the tail current, so the next code is put where the line through the bracket's
# margins crosses zero, and the search ends when the bracket closes on one code.
amp_search() {
    local low=-1 high=32 margin_low="" margin_high="" code margin level probed
    margin=$(point_margin survey_low.log "b${target_band}_v0.6_a$osc_amp" ||
        point_margin survey_high.log "b${target_band}_v0.6_a$osc_amp") \
        || { echo "error: no detector margin for band $target_band in the survey" >&2; return 1; }
    code=$osc_amp
    while true; do
        level=$(awk -v margin="$margin" 'BEGIN { print (margin > 0) ? 1 : 0 }')
        echo "model $corner: amp_hi $level at amp code $code (margin $margin V)" >&2
        probed+=" $code:$level"
        if [ "$level" = 1 ]; then
            high=$code
            margin_high=$margin
        else
            low=$code
            margin_low=$margin
        fi
        [ $((high - low)) -gt 1 ] || break
        code=$(next_amp_code $low $high "${margin_low:-0}" "${margin_high:-0}")
        osc_deck "amp code $code at band $target_band" "$lowest_target" "$target_band:0.6:$code" > amp$code.cir
        timed amp_search ngspice -b amp$code.cir > amp$code.log 2>&1 || true
        check_deck amp$code || return 1
        margin=$(point_margin amp$code.log "b${target_band}_v0.6_a$code") \
            || { echo "error: no detector margin in amp$code.log" >&2; return 1; }
    done
    if [ $high -gt 31 ]; then
        echo "error: amp_hi stays low up to amp code 31 at band $target_band" >&2
        return 1
    fi
    echo "$high$probed" > amp_search.txt
}

# Run the target band at the ends of the temperature range at the searched code, then find the
# lowest code that starts, one run after another
drift_and_start() {
    local high osc_temperature
    read -r high _ < amp_search.txt
    # The amp search's own run of the searched code stands for the corner's temperature.
    for osc_temperature in $drift_temperatures; do
        awk -v a="$osc_temperature" -v b="$temperature" 'BEGIN { exit !(a + 0 == b + 0) }' && continue
        osc_deck "band $target_band at $osc_temperature C" "$lowest_target" "$target_band:0.6:$high" \
            > drift$osc_temperature.cir
        timed drift ngspice -b drift$osc_temperature.cir > drift$osc_temperature.log 2>&1 || true
        check_deck drift$osc_temperature || return 1
        echo "model $corner: band $target_band at $osc_temperature C finished" >&2
    done
    osc_temperature=""
    start_search
}

# Find the lowest amp code at which the oscillator starts, one run after another
start_search() {
    local code
    for code in 0 1 2 4 8 16 31; do
        osc_start_deck "$target_band" "$code" 60 > start$code.cir
        timed start ngspice -b start$code.cir > start$code.log 2>&1 || true
        check_deck start$code || return 1
        if awk '$1 == "@" && $2 == "start" && $3 == "swing" { ok = ($4 > 0.3) } END { exit !ok }' start$code.log; then
            echo "model $corner: the oscillator starts at amp code $code" >&2
            echo "$code" > osc_start.txt
            return 0
        fi
        echo "model $corner: no start at amp code $code" >&2
    done
    echo "error: the oscillator starts at no amp code" >&2
    return 1
}
amp_job=""
if group_made oscillator; then
    rm -f amp_search.txt osc_start.txt drift*.log
    amp_search &
    amp_job=$!
fi

# Write vtmon's deck: the vtmon bench's own deck with its ramps and steps, on the corner's header
# and netlist, without the ripple cases, which would take most of its run time
vtmon_deck() {
    awk -v header="$header" -v netlist="$netlist" '
        $0 == ".include \"header.spice\"" { print ".include \"" header "\""; included++; next }
        $0 == ".include \"cells.spice\"" { print ".include \"" netlist "\""; included++; next }
        /^\* ripple/ { cut = 1; next }
        $0 == ".endc" { if (cut) print "echo \"@ done\""; cut = 0; closed++ }
        !cut { print }
        END { exit !(included == 2 && closed == 1) }' "$root/benches/vtmon/vtmon.sp"
}

# Find the other groups done, or write their decks
cell_netlist "cpbias cpsw" "$netlist" > pump_cells.spice
take_group pump "$header" pump_cells.spice || {
    pump_static_deck > pump_static.cir
    pump_noise_deck > pump_noise.cir
}

cell_netlist vtmon "$netlist" > vtmon_cells.spice
take_group vtmon "$header" vtmon_cells.spice || {
    vtmon_deck > vtmon.cir || fail "benches/vtmon/vtmon.sp lacks its includes or its .endc"
    grep -q '^echo "@ done"' vtmon.cir || fail "no ripple section found to cut in benches/vtmon/vtmon.sp"
}

cell_netlist lf "$netlist" > filter_cells.spice
take_group filter "$header" filter_cells.spice || filter_deck > filter.cir

take_group coil "$header" || coil_noise_deck > coil_noise.cir

cell_netlist "pfd cpbias cpsw lf" "$netlist" > charge_cells.spice
take_group charge "$header" charge_cells.spice || write_charge_decks

cell_netlist mmd "$netlist" "$root/blocks/top/mmd.sp" > mmd_cells.spice
take_group mmd "$header" mmd_cells.spice || {
    # moduli: two cycles at 16 for the count ratio, then changes of both signs
    moduli="16 16 10 18 13"
    write_states mmd.states $moduli
    echo "$moduli" > mmd.moduli
    mmd_deck 2.1e9 mmd.states "$(echo $moduli | tr ' ' '\n' | awk '{ s += $1 } END { print s }')" > mmd.cir
}

kick_frequency=$(band_frequency $target_band 1)

# Write the noise decks of the PFD, MMD, /2 and output buffer, with the tank's swing at the
# target band from the survey
write_noise_decks() {
    local swing
    swing=$(awk -v tag="b${target_band}_v0.6_a$osc_amp" '$1 == "@" && $2 == tag && $3 == "amp_v" {
        printf "%.4g", $4 / 2 }' survey_low.log survey_high.log)
    [ -n "$swing" ] || { echo "error: no swing for band $target_band in the survey" >&2; return 1; }
    pfd_noise_deck > pfd_noise.cir
    mmd_noise_deck > mmd_noise.cir
    div2_noise_deck "$kick_frequency" "$swing" > div2_noise.cir
}
echo "target_band $target_band amp $osc_amp" > edges.key
cell_netlist "pfd cml2cmos div2 obuf" "$netlist" > edges_cells.spice
take_group edges "$header" edges_cells.spice edges.key oscillator_cells.spice || write_noise_decks \
    || fail "the noise decks were not written"

if group_made oscillator; then
    osc_kick_deck "$target_band" "$osc_amp" $kicks $kick_spacing $kick_charge $kick_steps $kick_settle $kick_frequency > kicks.cir
    osc_cycle_deck "$target_band" "$osc_amp" "$kick_frequency" > osc_cycle.cir
fi

# Run the decks of the groups to make beside the amp search, longest first
decks=()
group_made mmd && decks+=(mmd)
group_made oscillator && decks+=(kicks osc_cycle)
group_made charge && decks+=(pump_charge_up pump_charge_dn)
group_made vtmon && decks+=(vtmon)
group_made edges && decks+=(pfd_noise mmd_noise div2_noise)
group_made pump && decks+=(pump_static pump_noise)
group_made filter && decks+=(filter)
group_made coil && decks+=(coil_noise)
say "runs to make: ${made_groups[*]:-none}"
run_decks "${decks[@]}" || fail "a block run failed"

# Run the curves at the searched amp code, beside the drift and start-up runs
# The loop runs at the code that the calibration finds, and the larger swing of a higher code
# flattens the varactors, so the curves wait for the amp search.
if group_made oscillator; then
    wait $amp_job 2>/dev/null || true
    [ -s amp_search.txt ] || fail "the amp search failed"
    read -r curve_amp _ < amp_search.txt
    drift_and_start &
    amp_job=$!

    # curves of the chosen bands, one deck a band, each run long enough for the band at 0.15 V
    curve_decks=()
    for band_code in $curve_bands; do
        points=()
        for vtune in $curve_vtunes; do
            points+=("$band_code:$vtune:$curve_amp")
        done
        osc_deck "curve of band $band_code" "$(band_frequency $band_code 0.95)" "${points[@]}" > curve$band_code.cir
        curve_decks+=("curve$band_code")
    done
    # the target band's answer to a vtune step, and the same run without the step, at the deck's
    # own level and at the low end of the landing range
    step_start=$(awk '/^\.param vtune_start=/ { sub(/.*vtune_start=/, ""); print $1 }' "$here/osc_step.sp")
    step_size=$(awk '/^\.param vtune_start=/ { sub(/.*vtune_step=/, ""); print $1 }' "$here/osc_step.sp")
    for level in "$step_start:osc_step" "$step_low_start:osc_step_low"; do
        IFS=: read -r start name <<< "$level"
        osc_step_deck "$start" "$step_size" $name.txt > $name.cir \
            && osc_step_deck "$start" 0 ${name}_reference.txt > ${name}_reference.cir \
            || fail "benches/model/osc_step.sp lacks a setting or its output"
    done

    say "oscillator: curves and the vtune steps at amp code $curve_amp"
    run_decks osc_step osc_step_reference osc_step_low osc_step_low_reference "${curve_decks[@]}" \
        || fail "a curve or step run failed"
fi

# Run .noise of the oscillator at bias points of its cycle
bias_point_noise() {
    "$python" "$here/params.py" bias-points osc_cycle.txt 12 > osc_points.txt || return 1
    osc_bias_noise_deck "$target_band" "$osc_amp" osc_points.txt > osc_bias_noise.cir
    run_decks osc_bias_noise
}
if group_made oscillator; then
    say "oscillator: .noise at 12 bias points of the cycle"
    bias_point_noise || fail "the oscillator's bias point runs failed"
fi
if [ -n "$amp_job" ]; then
    wait $amp_job 2>/dev/null || true
fi
[ -s amp_search.txt ] && [ -s osc_start.txt ] || fail "the amp search or the start-up run failed"

# Keep the groups made here
group_made oscillator && store_group oscillator survey_low.* survey_high.* amp[0-9]*.cir amp[0-9]*.log amp_search.* \
    drift* start* osc_start.txt curve[0-9]*.* osc_step* kicks.* osc_cycle.* osc_points.txt osc_bias_noise.* osc_bias*_?.txt \
    osc_tail_noise.txt
group_made vtmon && store_group vtmon vtmon.*
group_made edges && store_group edges edges.key pfd_noise.* mmd_noise.* div2_noise.* obuf_noise.txt \
    mmd_convert_noise.txt mmd_latch_noise.txt mmd_buffer_noise.txt
group_made pump && store_group pump pump_static.* pump_noise.* pump_up.txt pump_dn.txt pump_noise_up.txt pump_noise_dn.txt
group_made filter && store_group filter filter.* filter_ac.txt
group_made coil && store_group coil coil_noise.*
group_made charge && store_group charge pump_charge_*
group_made mmd && store_group mmd mmd.*
read -r amp_code amp_probes < amp_search.txt
say "oscillator: amp_hi sets from code $amp_code (probed$amp_probes), starts from code $(cat osc_start.txt)"

# Write the parameter file
say "writing $run_dir/nahir.params"
"$python" "$here/params.py" write --corner "$corner" --temperature "$temperature" --osc-bench "$root/benches/osc" \
    --meas "$meas" --target-band "$target_band" --osc-amp "$osc_amp" --amp-code "$amp_code" \
    --amp-probes "$amp_probes" --osc-start "$(cat osc_start.txt)" --kick-charge $kick_charge \
    --kicks $kicks --kick-spacing $kick_spacing --kick-settle $kick_settle --frequency "$kick_frequency" \
    --supply "$supply" --output nahir.params || fail "the parameter file was not written"

# Log the processor-minutes of each run
for file in *.cpu; do
    [ -f "$file" ] || continue
    awk -v name="${file%.cpu}" 'NF == 2 { sum += $1 + $2 } END { printf "%s %.2f\n", name, sum / 60 }' "$file"
done | awk '{ line = line sep $0; sep = ", " } END { print line }' | while read -r line; do say "processor-minutes by run: $line"; done
say "done"
