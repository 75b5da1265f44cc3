#!/usr/bin/env bash
# vtmon bench

set -euo pipefail
bench=vtmon
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh"
cd "$run_dir"

log() { echo "vtmon: $*" >&2; }
fail() { log "error: $*"; exit 1; }

log "corner $corner, run folder $run_dir"

# give the deck its header and netlist under the names it includes
[ "$header" -ef header.spice ] || ln -sf "$header" header.spice
[ "$netlist" -ef cells.spice ] || ln -sf "$netlist" cells.spice
grep -q '^\.subckt vtmon ' cells.spice || fail "no vtmon subcircuit in $netlist"

# Take the deck as it is, with its thresholds, step, ramp and ripple parameters. The ramp runs
# at 2.5 mV/us, where the flag's delay moves a threshold by under 1 mV.
cp "$root/benches/vtmon/vtmon.sp" vtmon.sp

# run the deck
log "running vtmon.sp"
status=0
ngspice -b vtmon.sp > vtmon.log 2>&1 || status=$?
[ "$status" = 0 ] || fail "ngspice exited with $status (see $run_dir/vtmon.log)"
# Gmin stepping may fail on the way to an operating point that source stepping then finds, so a
# failed gmin step alone is not an error.
problems='^ *error|failed!|aborted|too small|source stepping failed'
if grep -qiE "$problems" vtmon.log; then
    grep -iE "$problems" vtmon.log | head -5 >&2
    fail "ngspice reported an error or a failed measure (see $run_dir/vtmon.log)"
fi
sed -nE 's/^([a-z_0-9]+) *= *([^ ]+).*/\1 \2/p' vtmon.log > vtmon.values

# check that every value is there once
expected="vdd_level
supply_current_below supply_current_inside supply_current_above
vtune_current_below vtune_current_inside vtune_current_above
vref_current_below vref_current_inside vref_current_above
low_clear_v low_set_v high_set_v high_clear_v
low_set_delay low_clear_delay high_set_delay high_clear_delay
low_set_load_charge low_clear_load_charge high_set_load_charge high_clear_load_charge
low_set_kick_charge low_clear_kick_charge high_set_kick_charge high_clear_kick_charge
vref_max vref_min"
for speed in fast slow; do
    for place in mid low high; do
        expected+=" ripple_${speed}_${place}_low ripple_${speed}_${place}_high ripple_${speed}_${place}_swing"
    done
done
for name in $expected; do
    count=$(awk -v n="$name" '$1 == n && $2 ~ /^[-+0-9.eE]+$/ { k++ } END { print k + 0 }' vtmon.values)
    [ "$count" = 1 ] || fail "value $name found $count times in vtmon.log"
done
log "deck done"

# figures
awk '
    function magnitude(x) { return x < 0 ? -x : x }
    function worse(a, b) { return magnitude(a) > magnitude(b) ? magnitude(a) : magnitude(b) }
    { value[$1] = $2 }
    END {
        half = value["vdd_level"] / 2
        step = 0.2

        # thresholds from the slow ramps
        low_rise = value["low_clear_v"]; low_fall = value["low_set_v"]
        high_rise = value["high_set_v"]; high_fall = value["high_clear_v"]
        printf "low_rise_threshold_v = %.4f\n", low_rise
        printf "low_fall_threshold_v = %.4f\n", low_fall
        printf "high_rise_threshold_v = %.4f\n", high_rise
        printf "high_fall_threshold_v = %.4f\n", high_fall
        printf "low_hysteresis_mv = %.2f\n", (low_rise - low_fall) * 1000
        printf "high_hysteresis_mv = %.2f\n", (high_rise - high_fall) * 1000
        error = worse(worse(low_rise - 0.35, low_fall - 0.35), worse(high_rise - 0.85, high_fall - 0.85))
        printf "threshold_error_mv = %.2f\n", error * 1000

        # delays from the 0.2 V steps
        split("low_set low_clear high_set high_clear", steps, " ")
        longest = 0; kick = 0; load = 0
        for (k = 1; k <= 4; k++) {
            name = steps[k]
            delay = value[name "_delay"]
            printf "%s_delay_ns = %.1f\n", name, delay * 1e9
            if (delay > longest) longest = delay
        }
        printf "delay_max_us = %.4f\n", longest * 1e6

        # charge into vtune: load while the step settles, kick from the switching after it
        for (k = 1; k <= 4; k++) {
            name = steps[k]
            printf "%s_kick_fc = %.4f\n", name, value[name "_kick_charge"] * 1e15
            kick = worse(kick, value[name "_kick_charge"])
            load = worse(load, value[name "_load_charge"])
        }
        printf "kick_max_fc = %.4f\n", kick * 1e15
        printf "vtune_load_ff = %.1f\n", load / step * 1e15

        # ripple cases, a flag counted when it crossed half the supply
        flags = 0
        split("fast slow", speeds, " "); split("mid low high", places, " ")
        for (i = 1; i <= 2; i++)
            for (j = 1; j <= 3; j++) {
                set = 0
                if (value["ripple_" speeds[i] "_" places[j] "_low"] > half) set = 1
                if (value["ripple_" speeds[i] "_" places[j] "_high"] > half) set = 1
                printf "ripple_%s_%s_flag = %d\n", speeds[i], places[j], set
                flags += set
            }
        printf "ripple_flags = %d\n", flags
        for (i = 1; i <= 2; i++) {
            swing = 1e9
            for (j = 1; j <= 3; j++)
                if (value["ripple_" speeds[i] "_" places[j] "_swing"] < swing) swing = value["ripple_" speeds[i] "_" places[j] "_swing"]
            printf "ripple_%s_swing_v = %.4f\n", speeds[i], swing
        }

        # supply and DC currents
        split("below inside above", places, " ")
        supply = 0; vtune = 0; vref = 0
        for (j = 1; j <= 3; j++) {
            supply = worse(supply, value["supply_current_" places[j]])
            vtune = worse(vtune, value["vtune_current_" places[j]])
            vref = worse(vref, value["vref_current_" places[j]])
        }
        printf "supply_current_ua = %.2f\n", supply * 1e6
        printf "vtune_dc_current_na = %.5f\n", vtune * 1e9
        printf "vref_dc_current_na = %.5f\n", vref * 1e9
        printf "vref_disturbance_mv = %.3f\n", (value["vref_max"] - value["vref_min"]) * 1000
    }' vtmon.values > vtmon.figures
cat vtmon.figures
print_processor_minutes
