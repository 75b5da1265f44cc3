# Oscillator decks of the model bench

# The circuit and its loads are those of the oscillator bench, so the two benches read the
# same tank. Source with nominal_frequency, header, netlist, stdcells and here set.

# Each point settles for 18 cycles before it counts 12. The varactor gates and the base bias
# follow the swing with time constants of about 11 ns, and a settle of 14 cycles read the span
# of band 14 at tt 6 % high against the oscillator bench's 24.
osc_steps_per_cycle=50
osc_settle_cycles=18
osc_measure_cycles=12

osc_temperature=""

osc_calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

# write the oscillator with its loads, at the corner's temperature unless osc_temperature is set
osc_circuit() {
    echo ".include \"$header\""
    if [ -n "$osc_temperature" ]; then
        echo ".temp $osc_temperature"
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
XCobuf_p ip 0 cparasitic c=50f
XCobuf_n in 0 cparasitic c=50f
XCmmd_p qp 0 cap_cmim w=4.45u l=4.45u
XCmmd_n qn 0 cap_cmim w=4.45u l=4.45u
XWmmd_p qp 0 cparasitic c=10f
XWmmd_n qn 0 cparasitic c=10f

* The pair is symmetric, so a 20 mV offset on one base starts it.
.ic v(xvco.basep)={0.6*vcc+0.02}
DECK
}

# write the code sources of one point
osc_codes() {
    local band_code=$1 amp=$2 bit level
    for bit in 4 3 2 1 0; do
        level=0
        (( (band_code >> bit) & 1 )) && level='$&vdd_level'
        echo "alter vband$bit dc = $level"
        level=0
        (( (amp >> bit) & 1 )) && level='$&vdd_level'
        echo "alter vamp$bit dc = $level"
    done
}

# write one operating point: codes, vtune, transient and measures, tagged as the oscillator
# bench tags them so that its reader takes the log. The run lasts two cycles more than it counts
# at the lowest frequency expected.
osc_point() {
    local band_code=$1 vtune=$2 amp=$3 lowest=$4
    local tag=b${band_code}_v${vtune}_a$amp${osc_temperature:+_t$osc_temperature}
    local step stop last_rise
    step=$(osc_calc "1 / $nominal_frequency / $osc_steps_per_cycle")
    stop=$(osc_calc "($osc_settle_cycles + $osc_measure_cycles + 2) / $lowest")
    last_rise=$((osc_settle_cycles + osc_measure_cycles))
    echo "alter vtune_source dc = $vtune"
    osc_codes "$band_code" "$amp"
    cat <<DECK
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ $tag span \$&span"
let vd = v(outp) - v(outn)
let first = -1
let final = -1
meas tran first when vd=0 rise=$osc_settle_cycles
meas tran final when vd=0 rise=$last_rise
let frequency = $osc_measure_cycles / (final - first) / 1e9
echo "@ $tag f_ghz \$&frequency"
let amplitude = -1
let current = 0
let supply = 0
let detector = -1
let margin = -1
meas tran amplitude max vd from=\$&first to=\$&final
meas tran current avg i(vcc_osc) from=\$&first to=\$&final
meas tran supply avg v(vcc_osc) from=\$&first to=\$&final
meas tran detector avg v(amp_hi) from=\$&first to=\$&final
let difference = v(xdet.peak_div) - v(xdet.ref_div)
meas tran margin avg difference from=\$&first to=\$&final
let power = -current * supply * 1e3
echo "@ $tag amp_v \$&amplitude"
echo "@ $tag power_mw \$&power"
echo "@ $tag amp_hi_v \$&detector"
echo "@ $tag startup_ns 0"
echo "@ $tag margin_v \$&margin"
DECK
}

# write a deck for a list of band:vtune:amp points, none of them below the lowest frequency
osc_deck() {
    local title=$1 lowest=$2 point band_code vtune amp
    shift 2
    echo "* model bench oscillator, $title"
    osc_circuit
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    for point in "$@"; do
        IFS=: read -r band_code vtune amp <<< "$point"
        osc_point "$band_code" "$vtune" "$amp" "$lowest"
    done
    echo 'echo "@ done"'
    echo ".endc"
    echo ".end"
}

# write the start-up deck: the oscillator from rest at one code, with no kick, for a fixed count
# of cycles, and the swing over its last cycles
osc_start_deck() {
    local band_code=$1 amp=$2 cycles=$3
    local step stop from
    step=$(osc_calc "1 / $nominal_frequency / $osc_steps_per_cycle")
    stop=$(osc_calc "$cycles / $nominal_frequency")
    from=$(osc_calc "($cycles - 4) / $nominal_frequency")
    echo "* model bench oscillator start-up, band $band_code, amp code $amp"
    osc_circuit
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    echo "alter vtune_source dc = 0.6"
    osc_codes "$band_code" "$amp"
    cat <<DECK
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ start span \$&span"
let vd = v(outp) - v(outn)
let swing = -1
meas tran swing max vd from=$from to=$stop
echo "@ start swing \$&swing"
echo "@ done"
.endc
.end
DECK
}

# write the kick deck for the impulse sensitivity function: charge kicks into outp, one every
# spacing cycles, each a little later in its cycle than the last. The cycles are counted at the
# frequency given, which must be the band's own, or the kicks bunch in part of the cycle. The
# kicks step by 1/(kicks - 2) of a cycle, so a frequency read 0.05 % high still leaves no gap.
osc_kick_deck() {
    local band_code=$1 amp=$2 kicks=$3 spacing=$4 charge=$5 steps=$6 settle=$7 frequency=$8
    local period step stop width peak k when pulses=""
    period=$(osc_calc "1 / $frequency")
    step=$(osc_calc "$period / $steps")
    stop=$(osc_calc "($settle + ($kicks + 1) * $spacing + 1) * $period")
    width=2e-12
    peak=$(osc_calc "2 * $charge / $width")
    for ((k = 0; k < kicks; k++)); do
        when=$(osc_calc "($settle + ($k + 1) * $spacing + $k / ($kicks - 2)) * $period")
        pulses+=" $(osc_calc "$when - $width / 2") 0 $when $peak $(osc_calc "$when + $width / 2") 0"
    done
    echo "* model bench oscillator kicks, band $band_code, amp code $amp"
    osc_circuit
    echo "Ikick 0 outp pwl(0 0$pulses)"
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    echo "alter vtune_source dc = 0.6"
    osc_codes "$band_code" "$amp"
    cat <<DECK
save v(outp) v(outn) @q.xvco.xqp.qnpn13g2[ic] @q.xvco.xqn.qnpn13g2[ic]
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ kicks span \$&span"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata kicks.txt v(outp) v(outn) @q.xvco.xqp.qnpn13g2[ic] @q.xvco.xqn.qnpn13g2[ic]
echo "@ done"
.endc
.end
DECK
}

# write the coil's noise deck: the short-circuit noise current of one tank node at the
# nominal frequency, read through a noiseless transresistance of 1 ohm
coil_noise_deck() {
    cat <<DECK
* model bench, coil noise
.include "$header"
.include "$netlist"

vvcc vcc 0 dc {vcc} ac 1
Xcoil outp outn vcc coil
vshort_p outp 0 0
vshort_n outn 0 0
hsense noise_out 0 vshort_p 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(noise_out) vvcc lin 1 $nominal_frequency $nominal_frequency
setplot noise1
wrdata coil_noise.txt onoise_spectrum
echo "@ done"
.endc
.end
DECK
}

# write the /2 and output buffer's noise deck: both at the operating point that a balanced tank
# gives them, then a transient from a sine of the tank's swing for their slopes at the crossings
# The latches of the /2 sit at their balanced point there, as at each crossing of the clock.
div2_noise_deck() {
    local frequency=$1 amplitude=$2
    local step stop
    step=$(osc_calc "1 / $frequency / 100")
    stop=$(osc_calc "14 / $frequency")
    cat <<DECK
* model bench, /2 and output buffer noise at the crossing
.include "$header"
.include "$netlist"
.options method=trap

Vcc_div2 vcc_div2 0 {vcc}
Vcc_obuf vcc_obuf 0 {vcc}

* tank, a sine on vcc behind a kit resistor and part of the tank capacitance
Vtank_p source_p 0 dc {vcc} ac 1 sin({vcc} $amplitude $frequency 0 0 0)
Vtank_n source_n 0 dc {vcc} sin({vcc} $amplitude $frequency 0 0 180)
XRtank_p source_p tankp 0 rppd w=4u l=0.7u b=0
XRtank_n source_n tankn 0 rppd w=4u l=0.7u b=0
XCtank_p tankp 0 cap_cmim w=8u l=8u
XCtank_n tankn 0 cap_cmim w=8u l=8u

Xdiv2 vcc_div2 0 tankp tankn ip in qp qn div2
Xobuf vcc_obuf 0 ip in converter_p converter_n obuf

* converter clock input, 0.4 pF a side
XCconverter_p converter_p 0 cap_cmim w=16.3u l=16.3u
XCconverter_n converter_n 0 cap_cmim w=16.3u l=16.3u

* first CML 2/3 cell of the MMD, 30 fF a side
XCmmd_p qp 0 cap_cmim w=4.45u l=4.45u
XCmmd_n qn 0 cap_cmim w=4.45u l=4.45u
XWmmd_p qp 0 cparasitic c=10f
XWmmd_n qn 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let offset = v(ip) - v(in)
echo "@ div2 offset \$&offset"
let offset = v(converter_p) - v(converter_n)
echo "@ obuf offset \$&offset"
noise v(ip,in) vtank_p dec 10 1k 20g
setplot previous
wrdata div2_noise.txt onoise_spectrum
setplot const
noise v(converter_p,converter_n) vtank_p dec 10 1k 20g
setplot previous
wrdata obuf_noise.txt onoise_spectrum
setplot const

* slopes at the rising crossings after the start
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ div2 span \$&span"
let out = v(ip) - v(in)
let rate = deriv(out)
let slope = -1
meas tran slope find rate when out=0 rise=3
echo "@ div2 slope \$&slope"
let out = v(converter_p) - v(converter_n)
let rate = deriv(out)
let slope = -1
meas tran slope find rate when out=0 rise=3
echo "@ obuf slope \$&slope"
echo "@ done"
.endc
.end
DECK
}

# write the cycle deck: the oscillator at one band and amp code, settled as for the kicks, with
# the tank, base and tail nodes of its last cycles written out
osc_cycle_deck() {
    local band_code=$1 amp=$2 frequency=$3 cycles=24
    local step stop
    step=$(osc_calc "1 / $frequency / 60")
    stop=$(osc_calc "$cycles / $frequency")
    echo "* model bench oscillator cycle, band $band_code, amp code $amp"
    osc_circuit
    echo ".control"
    echo "let vdd_level = 0"
    echo "op"
    echo "let vdd_level = v(vdd)"
    echo "alter vtune_source dc = 0.6"
    osc_codes "$band_code" "$amp"
    cat <<DECK
save v(outp) v(outn) v(xvco.basep) v(xvco.basen) v(itail)
tran $step $stop $(osc_calc "($cycles - 4) / $frequency") $step
let span = time[length(time) - 1] / $stop
echo "@ cycle span \$&span"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata osc_cycle.txt v(outp) v(outn) v(xvco.basep) v(xvco.basen) v(itail)
echo "@ done"
.endc
.end
DECK
}

# write the bias point deck: the core with its tank, base and tail nodes held by sources at
# points of the cycle, each line of the points file holding the phase and the five voltages,
# and .noise of the currents into outp, into outn and of their difference at each point
# The base nodes are internal to vco_core, so a copy of the cell takes them out as ports. The
# tail DAC's own noise comes from a second DAC held at the tail's mean voltage, because the
# held tail node takes up the first DAC's noise. The coil is left out, its noise being taken from
# its own run.
osc_bias_noise_deck() {
    local band_code=$1 amp=$2 points=$3
    local bit level tail k=0 phase vp vn vbp vbn vt output node side
    tail=$(awk '{ sum += $6 } END { printf "%.6g", sum / NR }' "$points")
    echo "* model bench oscillator noise at bias points of the cycle, band $band_code, amp code $amp"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    awk 'tolower($1) == ".subckt" && tolower($2) == "vco_core" { copy = 1; $2 = "vco_core_held"; print $0, "basep basen"; next }
        copy { print } copy && tolower($1) ~ /^\.ends/ { exit }' "$netlist"
    cat <<DECK

Vcc_osc vcc_osc 0 {vcc}
Vtune_source tune_source 0 dc 0.6 ac 1
XRtune tune_source vtune 0 rppd w=0.5u l=9.6u
XCtune vtune 0 cap_cmim w=40.8u l=40.8u
DECK
    for bit in 4 3 2 1 0; do
        level=0
        (( (band_code >> bit) & 1 )) && level="{vdd}"
        echo "Vband$bit band$bit 0 $level"
        level=0
        (( (amp >> bit) & 1 )) && level="{vdd}"
        echo "Vamp$bit amp$bit 0 $level"
    done
    cat <<DECK
Xvco vcc_osc 0 vtune band4 band3 band2 band1 band0 itail outp outn basep basen vco_core_held
Xtail vcc_osc 0 amp4 amp3 amp2 amp1 amp0 ibias itail vco_tail
XCibias ibias 0 cap_cmim w=40.8u l=40.8u
Xtail_copy vcc_osc 0 amp4 amp3 amp2 amp1 amp0 ibias_copy tail_copy vco_tail
XCibias_copy ibias_copy 0 cap_cmim w=40.8u l=40.8u

* held nodes, each current read through a noiseless transresistance of 1 ohm
Vhold_p outp 0 0
Vhold_n outn 0 0
Vhold_bp basep 0 0
Vhold_bn basen 0 0
Vhold_tail itail 0 0
Vhold_copy tail_copy 0 $tail
Hsense_p sense_p 0 Vhold_p 1
Hsense_n sense_n 0 Vhold_n 1
Hsense_tail sense_tail 0 Vhold_copy 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(sense_tail) Vtune_source dec 5 1k 10g
setplot previous
wrdata osc_tail_noise.txt onoise_spectrum
setplot const
DECK
    while read -r phase vp vn vbp vbn vt; do
        cat <<DECK
alter Vhold_p dc = $vp
alter Vhold_n dc = $vn
alter Vhold_bp dc = $vbp
alter Vhold_bn dc = $vbn
alter Vhold_tail dc = $vt
op
echo "@ bias $k $phase \$&@q.xvco.xqp.qnpn13g2[ic] \$&@q.xvco.xqn.qnpn13g2[ic]"
setplot const
DECK
        for output in "sense_p p" "sense_n n" "sense_p,sense_n d"; do
            read -r node side <<< "$output"
            cat <<DECK
noise v($node) Vtune_source dec 5 1k 10g
setplot previous
wrdata osc_bias${k}_$side.txt onoise_spectrum
setplot const
DECK
        done
        k=$((k + 1))
    done < "$points"
    cat <<DECK
echo "@ done"
.endc
.end
DECK
}

# The second vtune step starts here, so that it spans the lower landing ends of the model's sweep
# (0.39 to 0.43 V at tt, ss and ff). It runs as long as the first, because at tt its answer has a
# second pole near 30 ns, which a run to 110 ns could not fit.
step_low_start=0.375

# write the vtune step deck at target_band and curve_amp, with the start level, the step (0 for
# the reference run) and its output file
osc_step_deck() {
    local start=$1 step=$2 output=$3
    awk -v header="$header" -v netlist="$netlist" -v band="$target_band" -v amp="$curve_amp" -v step="$step" \
        -v start="$start" -v output="$output" '
        $0 == ".include \"header.spice\"" { print ".include \"" header "\""; included++; next }
        $0 == ".include \"cells.spice\"" { print ".include \"" netlist "\""; included++; next }
        /^\.param band=/ { print ".param band=" band " amp=" amp; set++; next }
        /^\.param vtune_start=/ { sub(/vtune_start=[^ ]*/, "vtune_start=" start); sub(/vtune_step=[^ ]*/, "vtune_step=" step); set++ }
        /tank_voltage\.txt/ { gsub(/tank_voltage\.txt/, output); named++ }
        { print }
        END { exit !(included == 2 && set == 2 && named) }' "$here/osc_step.sp"
}
