#!/bin/bash
# Oscillator tuning bench

set -u
bench=osc
script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# read the arguments
corner_arg=()
band=""
amp_code=""
usage="usage: run.sh [CORNER] [--band CODE] [--amp CODE]"
while [ $# -gt 0 ]; do
    case $1 in
        --band | --amp)
            if [ $# -lt 2 ]; then
                echo "$usage" >&2
                exit 2
            fi
            [ "$1" = --band ] && band=$2 || amp_code=$2
            shift 2 ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *) corner_arg=("$1"); shift ;;
    esac
done
for code in "$band" "$amp_code"; do
    if [ -n "$code" ] && ! [[ $code =~ ^[0-9]+$ && $code -le 31 ]]; then
        echo "error: a band or amp code must be 0 to 31, not '$code'" >&2
        exit 2
    fi
done
source "$script_dir/../lib/env.sh" "${corner_arg[@]}"
cd "$run_dir" || exit 1

# run lengths, all in cycles of the nominal frequency
nominal_frequency=4.2e9
steps_per_cycle=50
settle_cycles=24
measure_cycles=20
stop_cycles=52
calibration_low=8
calibration_high=24
calibration_span=2
max_jobs=4
drift_temperatures=(-40 27 125)

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}
step=$(calc "1 / $nominal_frequency / $steps_per_cycle")
stop=$(calc "$stop_cycles / $nominal_frequency")
last_rise=$((settle_cycles + measure_cycles))

# write the oscillator with its loads, at the corner's temperature unless deck_temperature is set
deck_temperature=""
write_circuit() {
    echo ".include \"$header\""
    if [ -n "$deck_temperature" ]; then
        echo ".temp $deck_temperature"
    fi
    cat <<DECK
.include "$netlist"
.include "$stdcells"
* KLU takes about a fifth less time than the default sparse solver on the oscillator; over
* 100 ns of the model bench's vtune step deck at tt the edges moved by under 0.4 ps with it.
.options method=trap klu

Vcc_osc vcc_osc 0 {vcc}
Vcc_det vcc_det 0 {vcc}
Vcc_div2 vcc_div2 0 {vcc}
Vdd vdd 0 {vdd}

* tuning voltage through the last section of the loop filter
Vtune_source tune_source 0 0.6
XRtune tune_source vtune 0 rppd w=0.5u l=9.6u
XCtune vtune 0 cap_cmim w=40.8u l=40.8u

* static codes, each through the 1k output resistance of a logic driver
DECK
    local name
    for name in band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0; do
        echo "V$name level_$name 0 0"
        echo "XR$name level_$name $name 0 rppd w=0.5u l=1.9u"
    done
    cat <<DECK

* oscillator, coil, tail and detector
Xcoil outp outn vcc_osc coil
Xvco vcc_osc 0 vtune band4 band3 band2 band1 band0 itail outp outn vco_core
Xtail vcc_osc 0 amp4 amp3 amp2 amp1 amp0 ibias itail vco_tail
XCibias ibias 0 cap_cmim w=40.8u l=40.8u
Xdet vcc_det vdd 0 outp outn amp_hi ampdet
Xamp_hi_load amp_hi_buffered amp_hi vdd 0 sg13g2_buf_1

* divider, its outputs loaded as by the output buffer and the first MMD cell
Xdiv2 vcc_div2 0 outp outn ip in qp qn div2
XCobuf_p ip 0 cparasitic c=50f $ estimated input of the output buffer
XCobuf_n in 0 cparasitic c=50f $ estimated input of the output buffer
XCmmd_p qp 0 cap_cmim w=4.45u l=4.45u
XCmmd_n qn 0 cap_cmim w=4.45u l=4.45u
XWmmd_p qp 0 cparasitic c=10f $ estimated wire load
XWmmd_n qn 0 cparasitic c=10f $ estimated wire load

* The pair is symmetric, so a 20 mV offset on one base starts it.
.ic v(xvco.basep)={0.6*vcc+0.02}
DECK
}

# write one operating point: codes, vtune, transient and measures
write_point() {
    local band_code=$1 vtune=$2 amp=$3 tag=$4 bit level
    echo "alter vtune_source dc = $vtune"
    for bit in 4 3 2 1 0; do
        level=0
        (( (band_code >> bit) & 1 )) && level='$&vdd_level'
        echo "alter vband$bit dc = $level"
        level=0
        (( (amp >> bit) & 1 )) && level='$&vdd_level'
        echo "alter vamp$bit dc = $level"
    done
    cat <<DECK
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ $tag span \$&span"
let vd = v(outp) - v(outn)
unlet first
unlet final
unlet frequency
meas tran first when vd=0 rise=$settle_cycles
meas tran final when vd=0 rise=$last_rise
let frequency = $measure_cycles / (final - first) / 1e9
echo "@ $tag f_ghz \$&frequency"
unlet amplitude
unlet current
unlet supply
unlet detector
unlet startup
unlet margin
meas tran amplitude max vd from=\$&first to=\$&final
meas tran current avg i(vcc_osc) from=\$&first to=\$&final
meas tran supply avg v(vcc_osc) from=\$&first to=\$&final
meas tran detector avg v(amp_hi) from=\$&first to=\$&final
let difference = v(xdet.peak_div) - v(xdet.ref_div)
meas tran margin avg difference from=\$&first to=\$&final
let threshold = 0.9 * amplitude
meas tran startup when vd=\$&threshold rise=1
let power = -current * supply * 1e3
let startup = startup * 1e9
echo "@ $tag amp_v \$&amplitude"
echo "@ $tag power_mw \$&power"
echo "@ $tag amp_hi_v \$&detector"
echo "@ $tag startup_ns \$&startup"
echo "@ $tag margin_v \$&margin"
DECK
}

# write a deck for a list of band:vtune:amp points
write_deck() {
    local title=$1 point band_code vtune amp suffix=""
    shift
    if [ -n "$deck_temperature" ]; then
        suffix="_t$deck_temperature"
    fi
    echo "* oscillator tuning, $title"
    write_circuit
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    for point in "$@"; do
        IFS=: read -r band_code vtune amp <<< "$point"
        write_point "$band_code" "$vtune" "$amp" "b${band_code}_v${vtune}_a$amp$suffix"
    done
    echo 'echo "@ done"'
    echo ".endc"
    echo ".end"
}

# run one deck and keep its log
simulate() {
    local name=$1
    ngspice -b "$name.cir" > "$name.log" 2>&1
    echo "osc: $name finished" >&2
}

# keep at most max_jobs runs at a time
throttle() {
    while [ "$(jobs -rp | wc -l)" -ge $max_jobs ]; do
        wait -n
    done
}

# run decks max_jobs at a time and check that each reached its end
run_decks() {
    local name
    for name in "$@"; do
        rm -f "$name.log"
    done
    for name in "$@"; do
        throttle
        simulate "$name" &
    done
    wait
    for name in "$@"; do
        if ! grep -q '^@ done' "$name.log" 2>/dev/null; then
            echo "error: simulation $name failed, see $run_dir/$name.log" >&2
            exit 1
        fi
    done
}

# set the amp code where the detector trips at one band, as the amplitude calibration does, by
# two rounds of straight-line interpolation of the detector's margin
calibrate() {
    local band_code=$1 low=$calibration_low high=$calibration_high code round
    if [ -n "$amp_code" ]; then
        echo "$amp_code"
        return
    fi
    for round in 1 2; do
        write_deck "calibration at band $band_code, amp code $low" "$band_code:0.6:$low" > calibrate${band_code}_${round}a.cir
        write_deck "calibration at band $band_code, amp code $high" "$band_code:0.6:$high" > calibrate${band_code}_${round}b.cir
        run_decks calibrate${band_code}_${round}a calibrate${band_code}_${round}b
        code=$(python3 "$script_dir/tuning.py" calibrate "$band_code" \
            calibrate${band_code}_${round}a.log calibrate${band_code}_${round}b.log) || exit 1
        low=$((code < calibration_span ? 0 : code - calibration_span))
        high=$((low + 2 * calibration_span > 31 ? 31 : low + 2 * calibration_span))
        low=$((high - 2 * calibration_span))
    done
    echo "osc: amp code $code at band $band_code" >&2
    echo "$code"
}

# write a deck of operating points, the tail current at the lowest, middle and highest amp codes
write_tail_deck() {
    local code bit level
    echo "* oscillator tail current"
    write_circuit
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    for code in 0 16 31; do
        for bit in 4 3 2 1 0; do
            level=0
            (( (code >> bit) & 1 )) && level='$&vdd_level'
            echo "alter vamp$bit dc = $level"
            level=0
            (( (16 >> bit) & 1 )) && level='$&vdd_level'
            echo "alter vband$bit dc = $level"
        done
        cat <<DECK
op
unlet tail
let tail = -(@q.xvco.xqp.qnpn13g2[ie] + @q.xvco.xqn.qnpn13g2[ie]) * 1e3
echo "@ tail $code \$&tail"
DECK
    done
    echo 'echo "@ done"'
    echo ".endc"
    echo ".end"
}

# read the tail current at one code, failing when it is missing
tail_current() {
    local result
    result=$(awk -v code="$1" '$1 == "@" && $2 == "tail" && $3 == code { print $4 }' tail.log)
    if [ -z "$result" ]; then
        echo "error: tail current at amp code $1 missing in $run_dir/tail.log" >&2
        return 1
    fi
    echo "$result"
}

# one band at five points, for the behavioural oscillator
if [ -n "$band" ]; then
    echo "osc: band $band at corner $corner in $run_dir" >&2
    code=$(calibrate "$band") || exit 1
    write_deck "band $band, first part" "$band:0.35:$code" "$band:0.6:$code" "$band:0.85:$code" > band_a.cir
    write_deck "band $band, second part" "$band:0.45:$code" "$band:0.75:$code" > band_b.cir
    run_decks band_a band_b
    python3 "$script_dir/tuning.py" band "$band" "$code" band_a.log band_b.log || exit 1
    print_processor_minutes
    exit 0
fi

# every band at both ends of the window, with the code calibrated at the middle band
echo "osc: every band at corner $corner in $run_dir" >&2
write_tail_deck > tail.cir
run_decks tail
tail_low=$(tail_current 0) || exit 1
tail_middle=$(tail_current 16) || exit 1
tail_high=$(tail_current 31) || exit 1
sweep_code=$(calibrate 16) || exit 1

# The bands go round the four decks in turn so that all take about as long, because points of
# the highest bands run about 15 % longer than those of the lowest.
sweep_decks=()
for ((deck = 0; deck < 4; deck++)); do
    points=()
    for ((code = deck; code < 32; code += 4)); do
        points+=("$code:0.35:$sweep_code" "$code:0.85:$sweep_code")
    done
    write_deck "bands $deck, $((deck + 4)) and every fourth up to $((deck + 28))" "${points[@]}" > bands_$deck.cir
    sweep_decks+=("bands_$deck")
done
run_decks "${sweep_decks[@]}"

# the band that reaches 4.2 GHz nearest the middle of the window, recalibrated, at seven points
center=$(python3 "$script_dir/tuning.py" select "$sweep_code" "${sweep_decks[@]/%/.log}") || exit 1
echo "osc: band $center reaches 4.2 GHz nearest vtune 0.6" >&2
center_code=$(calibrate "$center") || exit 1
write_deck "band $center, first part" "$center:0.35:$center_code" "$center:0.5:$center_code" \
    "$center:0.7:$center_code" "$center:0.85:$center_code" > center_a.cir

# the same band, vtune and amp code over temperature
# The second part of the curve holds the point at 0.6 V, so it names the corner's own
# temperature and serves as the drift run there.
corner_temperature=${SIGNOFF_TEMP:-$(awk '/^\.temp / { print $2 }' "$header")}
second_temperature=""
drift_decks=()
other_decks=()
for temperature in "${drift_temperatures[@]}"; do
    if awk -v a="$temperature" -v b="$corner_temperature" 'BEGIN { exit !(b != "" && a + 0 == b + 0) }'; then
        second_temperature=$temperature
        drift_decks+=(center_b)
        continue
    fi
    deck_temperature=$temperature
    write_deck "band $center at $temperature C" "$center:0.6:$center_code" > "drift$temperature.cir"
    drift_decks+=("drift$temperature")
    other_decks+=("drift$temperature")
done
deck_temperature=$second_temperature
write_deck "band $center, second part" "$center:0.4:$center_code" "$center:0.6:$center_code" \
    "$center:0.8:$center_code" > center_b.cir
deck_temperature=""
run_decks center_a center_b "${other_decks[@]}"
python3 "$script_dir/tuning.py" full "$center" "$sweep_code" "$center_code" \
    "${sweep_decks[@]/%/.log}" center_a.log center_b.log || exit 1
python3 "$script_dir/tuning.py" drift "$center" "$center_code" "${drift_decks[@]/%/.log}" || exit 1
echo "tail_code0_ma = $tail_low"
echo "tail_code16_ma = $tail_middle"
echo "tail_code31_ma = $tail_high"
print_processor_minutes
