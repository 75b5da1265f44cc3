#!/usr/bin/env bash
# Closed-loop bench

set -euo pipefail

bench=loop
mode=split
if [ "${1:-}" = --full ]; then
    mode=full
    shift
fi
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh" "$@"
here=$root/benches/loop
cd "$run_dir"
rm -f ./*.cpu

fail() {
    echo "error: $*" >&2
    exit 1
}
say() {
    echo "loop $corner: $*" >&2
}

# Print the processor-minutes of each run to the log, then the bench's own figure
report_minutes() {
    local file
    for file in *.cpu; do
        [ -e "$file" ] || continue
        awk -v name="${file%.cpu}" 'NF == 2 { sum += $1 + $2 } END { printf "%s %.1f\n", name, sum / 60 }' "$file"
    done | awk '{ line = line sep $0; sep = ", " } END { print line }' | while read -r line; do say "processor-minutes by run: $line"; done
    print_processor_minutes
}

# Check the built tools
meas=$root/build/meas/nahir_meas
model=$root/build/model/nahir_model
mash_vvp=$root/build/cosim/mash_cosim.vvp
[ -x "$meas" ] || fail "$meas is missing; run make build"
[ -x "$model" ] || fail "$model is missing; run make build"
[ -f "$mash_vvp" ] || fail "$mash_vvp is missing; run make build"
for tool in ngspice iverilog awk; do
    command -v $tool >/dev/null || fail "$tool not found"
done

# Loop setting: N = 27.9 at the oscillator, 13.95 after the /2
nint=13
frac=996147
# The dither adds one LSB to FRAC in half of the cycles, so the mean ratio is half an LSB up.
ratio=$(awk -v n=$nint -v f=$frac 'BEGIN { printf "%.9f", n + (f + 0.5) / 1048576 }')
tref=6.666666667e-9
fvco=$(awk -v r=$ratio -v t=$tref 'BEGIN { printf "%.6e", 2 * r / t }')
seed=2a5f3c
latency=1
applied_ps=200

# Loop closing: the pump's switches are released once the MASH has left its start-up, while
# its bias has stood since the band search
close_time=200e-9

# Ten-cycle runs: fifteen reference cycles, a pair from the same start with and without the
# step. The reference follows fdiv through the dividers' and the MASH's start-up, runs at its
# own period from fdiv's sixth edge, and in the stepped run moves by 100 ps from its first
# edge after that. The alignment comes 28 to 33 ns into the run, so 100 ns leaves ten
# reference cycles after it.
ten_from=30e-9
ten_stop=100n
skip_cycles=3
align_edge=6
step_edge=1
step_ps=100
supply_vdd=${SIGNOFF_VDD:-$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$header")}
supply_vcc=${SIGNOFF_VCC:-$(awk '/^\.param vcc=/ { sub(/.*=/, ""); print }' "$header")}
threshold=$(awk -v v=$supply_vdd 'BEGIN { print v / 2 }')

# Preset codes at each corner, from the oscillator bench at that corner
source "$here/presets.sh"
preset "$corner"

# Spell a constant as tie nodes, most significant bit first
bits() {
    local value=$1 width=$2 out="" i
    for ((i = width - 1; i >= 0; i--)); do
        if (((value >> i) & 1)); then out+=" hi"; else out+=" lo"; fi
    done
    echo "$out"
}
mash_inputs="fdiv_d rst_n_d lo hi$(bits $nint 5)$(bits $frac 20)$(bits $((16#$seed)) 23)"

# Write the logic's part of a deck: the MASH clocked by fdiv, and its bits through kit buffers
logic_part() {
    local fdiv_node=$1 design=${2:-mash} step_design=${3:-}
    cat <<PART
* reset of the logic, released on the first falling edge of fdiv
abridge_in [$fdiv_node] [fdiv_d] bridge_in
ainv fdiv_d fdiv_n release_inverter
.model release_inverter d_inverter(rise_delay=1p fall_delay=1p)
arelease hi fdiv_n lo lo rst_n_d rst_n_b release_flop
.model release_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* co-simulated MASH
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
ahi hi tie_hi
alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)
$(if [ "$design" = step ]; then cat <<STEP
abridge_seen [ref] [ref_seen] bridge_in
amash [$mash_inputs ref_seen] [q4 q3 q2 q1 q0 ref_d aligned_d] step_vvp
.model step_vvp d_cosim(simulation="ivlng" sim_args=["$step_design"] delay=1p)

* reference from the logic's aligner through 50 ohm into a kit buffer
abridge_ref [ref_d aligned_d] [ref_src aligned] bridge_ref
.model bridge_ref dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rref ref_src ref_in 50
xref ref ref_in vddb 0 sg13g2_buf_2
STEP
else cat <<MASH
amash [$mash_inputs] [q4 q3 q2 q1 q0] mash_vvp
.model mash_vvp d_cosim(simulation="ivlng" sim_args=["$mash_vvp"] delay=1p)
MASH
fi)

* modulus bits through kit buffers
abridge_out [q4 q3 q2 q1 q0] [d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbuf4 m4 d4 vddl 0 sg13g2_buf_1
xbuf3 m3 d3 vddl 0 sg13g2_buf_1
xbuf2 m2 d2 vddl 0 sg13g2_buf_1
xbuf1 m1 d1 vddl 0 sg13g2_buf_1
xbuf0 m0 d0 vddl 0 sg13g2_buf_1
PART
}

# Write the reference: a 150 MHz source through 50 ohm into a kit buffer
reference_part() {
    local delay=$1
    cat <<PART
* reference
vref ref_src 0 pulse(0 {vdd} $delay 100p 100p {$tref/2-100p} $tref)
rref ref_src ref_in 50
xref ref ref_in vddb 0 sg13g2_buf_2
PART
}

# Fit the behavioural oscillator to the oscillator bench at this corner, and move the preset
# band by one code at a time until 27.9 x 150 MHz falls between 0.45 and 0.75 V of vtune
fit_band() {
    mkdir -p "fit$band"
    SIGNOFF_DIR=$run_dir/fit$band SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner \
        timed fit bash "$root/benches/osc/run.sh" "$corner" --band "$band" >"fit$band/figures.txt" 2>"fit$band/progress.log" \
        || fail "the oscillator fit failed, see $run_dir/fit$band"
    curve=$(awk -F' = ' '/^f_band_v[0-9]+_ghz/ { v = $1; sub(/^f_band_v/, "", v); sub(/_ghz$/, "", v);
        printf "%s %s\n", v / 100, $2 * 1e9 }' "fit$band/figures.txt" | sort -n)
    [ "$(echo "$curve" | wc -l)" -ge 3 ] || fail "the oscillator fit gave fewer than three points"
}
for try in 1 2 3 4; do
    say "fit: tuning curve of band $band"
    fit_band

    # move by the number of band steps (about 24 MHz each) between the target and mid-window
    move=$(echo "$curve" | awk -v f=$fvco '
        { v[NR] = $1; g[NR] = $2 }
        END {
            for (i = 1; i < NR; i++)
                if ((g[i] - f) * (g[i + 1] - f) <= 0) {
                    x = v[i] + (f - g[i]) * (v[i + 1] - v[i]) / (g[i + 1] - g[i])
                    if (x >= 0.45 && x <= 0.75) { print 0; exit }
                }
            for (i = 1; i < NR; i++) if (v[i] <= 0.6 && v[i + 1] >= 0.6) middle = g[i] + (0.6 - v[i]) * (g[i + 1] - g[i]) / (v[i + 1] - v[i])
            steps = (middle - f) / 24e6
            steps = (steps > 0) ? int(steps + 0.5) : -int(-steps + 0.5)
            if (steps == 0) steps = (middle > f) ? 1 : -1
            print steps
        }')
    [ "$move" -eq 0 ] && break
    [ $try -lt 4 ] || fail "no band puts $fvco Hz inside the tuning window at $corner"
    band=$((band + move))
    ((band >= 0 && band <= 31)) || fail "the band search left the band set at $corner"
done
vlock=$(echo "$curve" | awk -v f=$fvco '
    { v[NR] = $1; g[NR] = $2 }
    END {
        for (i = 1; i < NR; i++)
            if ((g[i] - f) * (g[i + 1] - f) <= 0) {
                printf "%.4f", v[i] + (f - g[i]) * (v[i + 1] - v[i]) / (g[i + 1] - g[i]); exit
            }
        exit 1
    }') || fail "band $band does not reach $fvco Hz at $corner"
fitted_amp=$(awk -F' = ' '$1 == "band_amp_code" { print $2 }' "fit$band/figures.txt")
[ -n "$fitted_amp" ] && amp=$fitted_amp
say "fit: $fvco Hz at vtune $vlock V in band $band, amp code $amp"
cntl=$(echo "$curve" | awk '{ printf "%s ", $1 }')
half_freq=$(echo "$curve" | awk '{ printf "%.9e ", $2 / 2 }')
half_period_ns=$(awk -v f=$fvco 'BEGIN { printf "%.6f", 2e9 / f }')

# Find the operating point of the oscillator side at the preset codes and vtune. The whole
# loop's operating point does not converge, so the transistor runs start from this one on
# vcc, with vdd ramped, and the oscillator's bias networks need no time to charge.
oscillator_op() {
    oscillator_circuit=$(cat <<PART
.include "$header"
.include "$netlist"
.include "$stdcells"
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vtune vtune 0 $vlock
$(i=4; for bit in $(bits $band 5); do [ $bit = hi ] && level="{vdd}" || level=0; echo "vband$i band$i 0 $level"; i=$((i - 1)); done)
$(i=4; for bit in $(bits $amp 5); do [ $bit = hi ] && level="{vdd}" || level=0; echo "vamp$i amp$i 0 $level"; i=$((i - 1)); done)
xtail vcc 0 amp4 amp3 amp2 amp1 amp0 vco_ibias itail vco_tail
xvco vcc 0 vtune band4 band3 band2 band1 band0 itail tankp tankn vco_core
xcoil tankp tankn vcc coil
xampdet vcc vdd 0 tankp tankn amp_hi ampdet
xdiv2 vcc 0 tankp tankn divip divin divqp divqn div2
xobuf vcc 0 divip divin outp outn obuf
xloadp outp 0 cap_cmim w=16u l=16u
xloadn outn 0 cap_cmim w=16u l=16u
PART
)
    cat >oscillator_op.sp <<DECK
* NAHIR oscillator side, operating point
$oscillator_circuit
.control
op
print all > $run_dir/oscillator_op.txt
.endc
.end
DECK
    timed operating_points ngspice -b oscillator_op.sp >oscillator_op.log 2>&1 || fail "oscillator operating point failed"
    [ -s oscillator_op.txt ] || fail "oscillator operating point wrote nothing"

    # Turn the node voltages into initial conditions inside the loop's instance. The varactor
    # ladder's taps are left to the operating point, which gives them the same values, because
    # KLU refused .ic lines on them while they touched only rppd resistors.
    oscillator_ic=$(awk -F' = ' '
        $1 ~ /^xvco\.vgate[0-9]+$/ { next }
        $1 ~ /^(xtail|xvco|xcoil|xampdet|xdiv2|xobuf)\.[a-z0-9_]+$/ { printf ".ic v(xnahir.%s)=%s\n", $1, $2 }
        $1 ~ /^(tankp|tankn|itail|vco_ibias|divip|divin|divqp|divqn)$/ { printf ".ic v(xnahir.%s)=%s\n", $1, $2 }
        $1 ~ /^(outp|outn)$/ { printf ".ic v(%s)=%s\n", $1, $2 }' oscillator_op.txt)
    [ "$(echo "$oscillator_ic" | wc -l)" -ge 20 ] || fail "too few oscillator nodes in the operating point"
    oscillator_kick=$(awk -F' = ' '$1 == "xvco.basep" { printf "%.6f", $2 + 0.02 }' oscillator_op.txt)
    [ -n "$oscillator_kick" ] || fail "no base node in the oscillator's operating point"
    oscillator_ic=$(echo "$oscillator_ic" | sed "s/^\.ic v(xnahir\.xvco\.basep)=.*/.ic v(xnahir.xvco.basep)=$oscillator_kick/")
}

# Find the operating point of the pump and its bias on vdda with vcp held at the lock voltage.
# The bias is enabled as it is from the band search on, and the switches as given. The whole
# loop's operating point at the slow corner does not converge without it.
pump_op() {
    local name=$1 switches=$2
    cat >"$name.sp" <<DECK
* NAHIR pump and bias, operating point
.include "$header"
.include "$netlist"
vvdda vdda 0 {vdd}
vbiasen bias_en 0 {vdd}
vcpen cp_en 0 $switches
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vup up 0 0
vdn dn 0 0
vvcp vcp 0 $vlock
xbias vdda 0 bias_en trim2 trim1 trim0 cp_ibias holdref cpbias
xpump vdda 0 cp_en up 0 dn 0 cp_ibias vcp cpsw
.control
op
print all > $run_dir/$name.txt
.endc
.end
DECK
    timed operating_points ngspice -b "$name.sp" >"$name.log" 2>&1 || fail "the pump's operating point $name failed"
    [ -s "$name.txt" ] || fail "the pump's operating point $name wrote nothing"
}

# Turn a pump operating point into initial conditions under an instance prefix
pump_ic_of() {
    local name=$1 prefix=$2
    awk -F' = ' -v p="$prefix" '
        $1 ~ /^x(bias|pump)\.[a-z0-9_]+$/ { printf ".ic v(%s%s)=%s\n", p, $1, $2 }
        $1 == "cp_ibias" { printf ".ic v(%scp_ibias)=%s\n", p, $2 }' "$name.txt"
}

# Write the transistor deck of the whole loop, with the pump's switches enabled as given. An
# aligned reference comes from the logic given last.
transistor_deck() {
    local name=$1 ref_delay=$2 stop=$3 switches=$4 step_design=${5:-}
    local vectors="v(ref) v(fdiv) v(m4) v(m3) v(m2) v(m1) v(m0) v(xnahir.up) v(xnahir.dn) v(xnahir.vtune) v(xnahir.vcp) v(xnahir.xfilter.c1top) v(xnahir.divqp) v(xnahir.divqn) v(vcc) i(vvcc) v(vdd) i(vvdd) v(vdda) i(vvdda) v(vddl) i(vvddl)"
    [ "$ref_delay" = aligned ] && vectors+=" v(aligned)"
    cat >"$name.sp" <<DECK
* NAHIR loop on transistors, $name
.include "$header"
.include "$netlist"
.include "$stdcells"
.include "$root/blocks/top/mmd.sp"
.include "$root/blocks/top/nahir.sp"

* supplies: the IP's three, the logic's buffers, the bench's drivers. vdd ramps from zero,
* because the dividers' operating point does not converge at full supply, while vdda stands
* from the start, so that the pump, its bias and the filter begin at their operating point.
* The pump's bias stands from the start as after the band search.
vvcc vcc 0 {vcc}
vvdd vdd 0 pwl(0 0 1n {vdd})
vvdda vdda 0 {vdd}
vvddl vddl 0 pwl(0 0 1n {vdd})
vvddb vddb 0 pwl(0 0 1n {vdd})

$(if [ "$ref_delay" = aligned ]; then logic_part fdiv step "$step_design"; else reference_part "$ref_delay"; logic_part fdiv; fi)

* preset codes and controls
$(i=4; for bit in $(bits $band 5); do [ $bit = hi ] && level="{vdd}" || level=0; echo "vband$i band$i 0 $level"; i=$((i - 1)); done)
$(i=4; for bit in $(bits $amp 5); do [ $bit = hi ] && level="{vdd}" || level=0; echo "vamp$i amp$i 0 $level"; i=$((i - 1)); done)
vbiasen bias_en 0 {vdd}
vcpen cp_en 0 $switches
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold hold 0 0
vclear late_clear 0 0
vgate fcnt_gate 0 0
vfclear fcnt_clear 0 pwl(0 0 1n {vdd})

xnahir vcc vdd vdda 0 ref m4 m3 m2 m1 m0 band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0
+ bias_en cp_en trim2 trim1 trim0 hold late_clear fcnt_gate fcnt_clear outp outn fdiv late amp_hi
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vtune_low vtune_high nahir

* converter clock input
xloadp outp 0 cap_cmim w=16u l=16u
xloadn outn 0 cap_cmim w=16u l=16u

* start from the oscillator side's operating point, a kick to the pair, and the filter preset
$oscillator_ic
$pump_ic
.ic v(xnahir.vtune)=$vlock v(xnahir.vcp)=$vlock $lf_ic

.options klu
.tran 2p $stop 0 4.5p

* ngspice cuts trtol to 1 whenever XSPICE devices are present. xtrtol keeps the default of 7,
* because the 4.5 ps ceiling already holds the step to about 50 a cycle of the oscillator.
.control
set xtrtol=7
save $vectors
run
set wr_singlescale
set wr_vecnames
wrdata $run_dir/$name.raw.txt $vectors
.endc
.end
DECK
}

# Write the settling deck: behavioural oscillator and dividers, transistor pump side. The pump's
# bias stands from the start as after the band search, and its switches are enabled as given.
settling_deck() {
    local name=$1 ref_delay=$2 stop=$3 switches=$4
    cat >"$name.sp" <<DECK
* NAHIR loop, behavioural oscillator and dividers, pump side on transistors
.include "$header"
.include "$netlist"
.include "$stdcells"

vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

$(reference_part "$ref_delay")

* detector, pump and filter on transistors
vbiasen bias_en 0 {vdd}
vcpen cp_en 0 $switches
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold hold 0 0
vclear late_clear 0 0
xpfd vdd 0 ref fdiv up upb dn dnb late late_clear pfd
xbias vdd 0 bias_en trim2 trim1 trim0 cp_ibias holdref cpbias
xpump vdd 0 cp_en up upb dn dnb cp_ibias vcp cpsw
xfilter vdd 0 vcp vtune hold holdref lf
xvaractor vtune 0 cap_cmim w=26u l=26u

* behavioural oscillator and /2, fitted at this corner
aosc vtune half_d oscillator
.model oscillator d_osc(cntl_array=[$cntl] freq_array=[$half_freq] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* behavioural MMD with the co-simulated MASH, reset until fdiv first falls
ahi hi tie_hi
alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)
ainv fdiv_model fdiv_n release_inverter
.model release_inverter d_inverter(rise_delay=1p fall_delay=1p)
arelease hi fdiv_n lo lo rst_n_d rst_n_b release_flop
.model release_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
alogic [half_d ${mash_inputs#fdiv_d }] [fdiv_model q4 q3 q2 q1 q0] settling_logic
.model settling_logic d_cosim(simulation="ivlng" sim_args=["$run_dir/settling_logic.vvp"] delay=1p)
abridge_out [fdiv_model q4 q3 q2 q1 q0] [fdiv_src m4 m3 m2 m1 m0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xfdiv fdiv fdiv_src vdd 0 sg13g2_buf_2

.ic v(vtune)=$vlock v(vcp)=$vlock $lf_ic_flat
$settling_pump_ic

.tran 10p $stop 0 200p

.control
run
set wr_singlescale
set wr_vecnames
wrdata $run_dir/$name.raw.txt v(ref) v(fdiv) v(m4) v(m3) v(m2) v(m1) v(m0) v(up) v(dn) v(vtune)
.endc
.end
DECK
}

# Run a deck, keep its log, and keep the rows whose time increases
simulate() {
    local name=$1 reversals
    say "ngspice $name"
    timed "$name" ngspice -b "$name.sp" >"$name.log" 2>&1 || fail "ngspice failed on $name, see $run_dir/$name.log"

    # The Icarus bridge reports a time reversal when the analog solver rejects a step after
    # the logic has run ahead. The shim then applies the input at its own later time, a few
    # ps late, so these lines are counted and shown but do not void the run.
    reversals=$(grep -c "time reversal .* in Icarus Shim VPI" "$name.log" || true)
    [ "$reversals" -eq 0 ] || say "$name: $reversals inputs applied late by the Icarus bridge"
    if grep -v "time reversal .* in Icarus Shim VPI" "$name.log" \
        | grep -qiE "^(error|fatal)|timestep too small|simulation\(s\) aborted"; then
        fail "ngspice reported an error on $name, see $run_dir/$name.log"
    fi
    [ -s "$name.raw.txt" ] || fail "ngspice wrote no waveforms for $name"

    # Drop the repeated rows that ngspice writes at breakpoints
    awk 'NR == 1 { print; next } $1 + 0 > last { print; last = $1 + 0 }' "$name.raw.txt" >"$name.txt"
}

# Check that no rejected step went back by half a period of the /2 output, because the
# behavioural MMD tells a resent edge from a new one by that gap alone
check_resent() {
    local name=$1 depth
    depth=$( (grep -o "time reversal ([0-9.e+-]*->[0-9.e+-]*)" "$name.log" || true) | sed 's/time reversal (//; s/)//' \
        | awk -F'->' '{ d = ($1 - $2) * 1e12; if (d > m) m = d } END { printf "%.1f", m }')
    say "$name: deepest step rejected after the logic ran ahead: $depth ps"
    awk -v d=$depth -v p=$half_period_ns 'BEGIN { exit !(d < 500 * p) }' \
        || fail "$name: a step went back $depth ps, over half the /2 output's period, so resent edges may have been counted"
}

# Keep the rows of a waveform file from a given time on
trim() {
    local file=$1 from=$2 out=$3
    awk -v from=$from 'NR == 1 || $1 + 0 >= from' "$file" >"$out"
}

# Run the MASH alone from its reset with the loop's seed and setting. The phase error takes
# the accumulated modulus error about this sequence's long-run mean, so that the frame does not
# depend on where a run's window starts.
sequence_cycles=8192
iverilog -g2012 -Wall -Wno-timescale -o mash_sequence.vvp "$root/benches/cosim/mash_sequence.sv" \
    "$root/rtl/mash.sv" >mash_sequence.log 2>&1 || fail "MASH sequence build failed, see $run_dir/mash_sequence.log"
vvp -N mash_sequence.vvp +integer_mode=0 +dither_enable=1 +nint=$nint +frac=$frac +seed=$seed \
    +cycles=$sequence_cycles >mash_sequence.txt 2>>mash_sequence.log \
    || fail "MASH sequence run failed, see $run_dir/mash_sequence.log"
[ "$(wc -l <mash_sequence.txt)" -eq $sequence_cycles ] || fail "the MASH sequence run gave a short sequence"

# Phase error of a run, by the loop's definition
phase_error() {
    local waves=$1 window=$2 applied=$3
    "$meas" phase --ref 'v(ref)' --div 'v(fdiv)' --bits 'v(m4),v(m3),v(m2),v(m1),v(m0)' \
        --threshold "$threshold" --tref "$tref" --ratio "$ratio" --latency $latency \
        --initial-error "$applied" --window "$window" --sequence "$run_dir/mash_sequence.txt" "$waves"
}

# Mean phase of fdiv against its nearest reference edge, in ps, over the fdiv edges after a time.
# After the alignment every pair lies within the MASH's swing, well inside half a period, so
# the mean has the sign of the PFD's net error, which the correction must oppose.
paired_error_ps() {
    local waves=$1 from=$2
    awk -v from=$from -v h=$threshold '
        NR == 1 { next }
        {
            t = $1
            if (started && pr < h && $2 >= h) ref[++nr] = tp + (h - pr) * (t - tp) / ($2 - pr)
            if (started && pf < h && $3 >= h) div[++nd] = tp + (h - pf) * (t - tp) / ($3 - pf)
            pr = $2; pf = $3; tp = t; started = 1
        }
        END {
            for (i = 1; i <= nd; i++) {
                if (div[i] <= from) continue
                best = 1e9
                for (j = 1; j <= nr; j++) if ((d = div[i] - ref[j]) * d < best * best) best = d
                if (best * best < 1e18) { sum += best; n++ }
            }
            if (n < 4) exit 1
            printf "%.3f", sum / n * 1e12
        }' "$waves"
}

# Reference delay that moves the reference by a time, kept within the first period
shifted_delay() {
    local delay=$1 shift_ps=$2
    awk -v d=$delay -v s=$shift_ps -v t=$tref 'BEGIN {
        x = d + s * 1e-12
        while (x < 0.5e-9) x += t
        while (x > 0.5e-9 + t) x -= t
        printf "%.6e", x
    }'
}

# Names of the filter's inner nodes for the initial condition
lf_nodes=$(awk 'tolower($1) == ".subckt" && tolower($2) == "lf" { inside = 1; next }
    tolower($1) == ".ends" { inside = 0 }
    inside && /^[cx]/ && /cap_cmim/ { print $2; print $3 }' "$root/blocks/lf.sp" | sort -u | grep -vxE "vdd|gnd|vcp|vtune|hold" || true)
lf_ic=$(for node in $lf_nodes; do printf 'v(xnahir.xfilter.%s)=%s ' "$node" "$vlock"; done)
lf_ic_flat=$(for node in $lf_nodes; do printf 'v(xfilter.%s)=%s ' "$node" "$vlock"; done)

# Close the loop after the start-up with the applied phase error: a probe with the pump's
# switches disabled gives the phase error at closing, and the reference is moved to the
# applied one.
enable_at_close="pwl(0 0 $close_time 0 $(awk -v t=$close_time 'BEGIN { printf "%.6e", t + 100e-12 }') {vdd})"
closing_run() {
    local kind=$1 name=$2 stop=$3 figures delay
    ${kind}_deck "${name}_probe" "$probe_ref_delay" "$close_time" 0
    simulate "${name}_probe"
    [ "$kind" = settling ] && check_resent "${name}_probe"
    trim "${name}_probe.txt" "$probe_from" "${name}_probe_trimmed.txt"
    phase_error "${name}_probe_trimmed.txt" "$probe_window" 1 >"${name}_probe_figures.txt" 2>>"${name}_probe.log" \
        || fail "no phase measure of the ${name} probe"
    figures=$(awk -F' = ' '$1 == "e_end_ps" { print $2 }' "${name}_probe_figures.txt")
    delay=$(shifted_delay "$probe_ref_delay" "$(awk -v e=$figures -v a=$applied_ps 'BEGIN { print e - a }')")
    say "$name: phase error $figures ps with the pump's switches off, reference delay now $delay s"
    ${kind}_deck "$name" "$delay" "$stop" "$enable_at_close"
    simulate "$name"
    [ "$kind" = settling ] && check_resent "$name"
    trim "$name.txt" "$probe_from" "${name}_trimmed.txt"
}
probe_ref_delay=5e-9
probe_from=$(awk -v t=$close_time -v p=$tref 'BEGIN { printf "%.6e", t - 22 * p }')

# Take the probe's error over its last ten reference cycles, so that its window always holds
# more points than the eight-cycle average
probe_window=$(awk -v p=$tref 'BEGIN { printf "%.6e", 10 * p }')

# Start the pump side as after the band search, with its bias at its operating point and its
# switches idle, or in lock with both enabled
say "operating point of the pump side with its switches idle"
pump_op pump_idle 0
settling_pump_ic=$(pump_ic_of pump_idle "")
[ "$(echo "$settling_pump_ic" | wc -l)" -ge 20 ] || fail "too few pump nodes in the idle operating point"
oscillator_ic=""
pump_ic=""
if [ "$mode" = full ] || [[ " ${LOOP_PARTS:-settling ten} " == *" ten "* ]]; then
    say "operating points of the oscillator side and the pump side in lock"
    oscillator_op
    if [ "$mode" = full ]; then
        pump_ic=$(pump_ic_of pump_idle xnahir.)
    else
        pump_op pump_on "{vdd}"
        pump_ic=$(pump_ic_of pump_on xnahir.)
    fi
    [ "$(echo "$pump_ic" | wc -l)" -ge 20 ] || fail "too few pump nodes in the operating point"
fi

if [ "$mode" = full ]; then
    stop=${LOOP_US:-5}u
    say "full run on transistors, $stop"
    closing_run transistor full "$stop"
    echo "# full run: every analog block on transistors, $corner, $stop"

    # A run too short for the settling window gives the second half of its closed loop, or
    # its last ten reference cycles, instead. That shows how far e has moved but is not the
    # settled error.
    window=$(awk -v stop=${LOOP_US:-5} -v closing=$close_time -v period=$tref 'BEGIN {
        loop = stop * 1e-6 - closing
        window = (loop / 2 > 10 * period) ? loop / 2 : 10 * period
        printf "%.6e", (loop >= 2e-6) ? 1e-6 : window }')
    if [ "$window" != 1.000000e-06 ]; then
        say "the closed loop is shorter than 2 us, so e is given over its last $window s, not a settled error"
        echo "# full run: e over the last $window s of the closed loop, not the settled error"
    fi
    phase_error full_trimmed.txt "$window" $applied_ps || fail "phase measure failed"
    report_minutes
    exit 0
fi

# Build the logic and behavioural dividers of the settling run
iverilog -g2012 -Wall -Wno-timescale -P settling_logic.START_MODULUS=$((nint + 1)) \
    -P settling_logic.PERIOD_NS=$half_period_ns -s settling_logic \
    -o settling_logic.vvp "$here/settling_logic.sv" "$here/divider_model.sv" "$root/rtl/mash.sv" \
    >settling_logic.log 2>&1 || fail "settling logic build failed, see $run_dir/settling_logic.log"

# Run the settling run and the ten-cycle run side by side
settle_stop=${SETTLE_US:-3}u
parts=${LOOP_PARTS:-settling ten}
jobs=()
if [[ " $parts " == *" settling "* ]]; then
    closing_run settling settling "$settle_stop" &
    jobs+=($!)
fi
if [[ " $parts " == *" ten "* ]]; then
    (
        mean_error=$("$meas" frame --sequence mash_sequence.txt --ratio $ratio \
            | awk -F' = ' '$1 == "mean_error_cycles" { print $2 }') || fail "no frame from the MASH's sequence"
        [ -n "$mean_error" ] || fail "no frame from the MASH's sequence"
        say "ten: the MASH's accumulated error has a long-run mean of $mean_error cycles"

        # Build the logic of the pair, alike but for the step
        for run in step base; do
            shift_ps=$([ $run = step ] && echo $step_ps || echo 0)
            iverilog -g2012 -Wall -Wno-timescale -s step_logic -P step_logic.ALIGN_EDGE=$align_edge \
                -P step_logic.RATIO=$ratio -P step_logic.MEAN_ERROR=$mean_error \
                -P step_logic.STEP_EDGE=$step_edge -P "step_logic.STEP_NS=$(awk -v s=$shift_ps 'BEGIN { print s / 1000 }')" \
                -P "step_logic.PERIOD_NS=$(awk -v t=$tref 'BEGIN { printf "%.7f", t * 1e9 }')" -o step_logic_$run.vvp \
                "$here/step_logic.sv" "$here/reference_aligner.sv" "$root/rtl/mash.sv" \
                >step_logic_$run.log 2>&1 || fail "step logic build failed, see $run_dir/step_logic_$run.log"
        done

        # Run the pair side by side
        pair=()
        for run in step base; do
            transistor_deck ten_$run aligned "$ten_stop" "{vdd}" "$run_dir/step_logic_$run.vvp"
            simulate ten_$run &
            pair+=($!)
        done
        for job in "${pair[@]}"; do
            wait $job || fail "a ten-cycle run failed"
        done
    ) &
    jobs+=($!)
fi
for job in "${jobs[@]}"; do
    wait $job || fail "a run of the loop bench failed"
done

# Report the settling run
if [[ " $parts " == *" settling "* ]]; then
    echo "# settling run: behavioural oscillator and dividers fitted at $corner, PFD, pump, bias and filter on transistors"
    phase_error settling_trimmed.txt 1e-6 $applied_ps >settling_figures.txt || fail "phase measure failed"
    grep -E "^settled_error_ps" settling_figures.txt
fi
if [[ " $parts " != *" ten "* ]]; then
    report_minutes
    exit 0
fi

# Report the ten-cycle runs on transistors. The count and the power are taken from the stepped
# run.
echo "# ten-cycle run: every analog block on transistors, started at the lock frequency, $corner"
"$meas" count --div 'v(fdiv)' --input 'v(xnahir.divqp),v(xnahir.divqn)' \
    --bits 'v(m4),v(m3),v(m2),v(m1),v(m0)' --threshold "$threshold" --latency $latency \
    --skip $skip_cycles --min-cycles 10 ten_step.txt >count.txt || fail "count measure failed"
grep -E "^count_errors" count.txt

# Take the state where the reference was aligned from both runs. They are the same run up to the
# step, so their states must match. The oscillator's frequency is taken over the fdiv cycle that
# ends nearest the stepped edge, which can end after it, so it is held to 100 kHz (0.16 ps over
# the cycle). The first reference edge after the alignment is the one that still followed fdiv,
# so the stepped edge is one further on.
stepped_edge=$((step_edge + 1))
for run in step base; do
    "$meas" align --ref 'v(ref)' --div 'v(fdiv)' --vtune 'v(xnahir.vtune)' --vcp 'v(xnahir.vcp)' \
        --c1 'v(xnahir.xfilter.c1top)' --aligned 'v(aligned)' --bits 'v(m4),v(m3),v(m2),v(m1),v(m0)' \
        --threshold "$threshold" --sequence mash_sequence.txt --latency $latency --step-edge $stepped_edge \
        ten_$run.txt >state_$run.txt 2>>agreement.log \
        || fail "no state at the alignment of ten_$run, see $run_dir/agreement.log"
done
awk '
    FNR == NR && $1 != "ref_edge" { state[$1] = $2; next }
    $1 == "ref_edge" || !($1 in state) { next }
    {
        gap = $2 - state[$1]
        gap = gap < 0 ? -gap : gap
        limit = ($1 == "t0" || $1 == "stop") ? 1e-12 : ($1 == "osc_hz") ? 1e5 : ($1 == "mash_cycles") ? 0 : 1e-4
        if (gap > limit) { print "ten_step and ten_base differ in " $1 " at the alignment: " state[$1] " against " $2; bad = 1 }
        seen++
    }
    END { exit bad || seen < 8 }' state_step.txt state_base.txt >&2 \
    || fail "the two ten-cycle runs do not start alike"
aligned_at=$(awk '$1 == "t0" { print $2 }' state_step.txt)

# Take the sign of the correction from the pair. The step moves the reference alone, so the
# mean phase of fdiv against its nearest reference edge moves the other way, and the difference
# has the sign of the PFD's added error, which the correction must oppose.
error_step=$(paired_error_ps ten_step.txt "$aligned_at") || fail "no phase error in ten_step"
error_base=$(paired_error_ps ten_base.txt "$aligned_at") || fail "no phase error in ten_base"
error_ps=$(awk -v a=$error_step -v b=$error_base 'BEGIN { printf "%.3f", a - b }')
sign=$(awk -v e=$error_ps 'BEGIN { print (e > 0) ? 1 : -1 }')
say "ten: the step moves fdiv's mean phase against the reference by $error_ps ps from the alignment at $aligned_at s, so the correction must have sign $sign"
echo "# ten-cycle runs: the stepped run less the run without the step, every analog block on transistors, $corner"
"$meas" sign --up 'v(xnahir.up)' --dn 'v(xnahir.dn)' --vtune 'v(xnahir.vtune)' \
    --threshold "$threshold" --applied-sign $sign --from "$aligned_at" --base ten_base.txt ten_step.txt \
    >sign.txt || fail "sign measure failed"
grep -E "^correction_sign" sign.txt

"$meas" power --supply 'vcc,i(vvcc),v(vcc)' --supply 'vdd,i(vvdd),v(vdd)' \
    --supply 'vdda,i(vvdda),v(vdda)' --supply 'logic,i(vvddl),v(vddl)' \
    --from "$ten_from" ten_step.txt >power.txt || fail "power measure failed"
echo "# ten-cycle run: power of the IP's three supplies, every analog block on transistors, $corner"
awk -F' = ' '$1 == "power_vcc_mw" || $1 == "power_vdd_mw" || $1 == "power_vdda_mw" { sum += $2; n++ }
    END { if (n != 3) exit 1; printf "power_mw = %.4g\n", sum }' power.txt || fail "power figures missing"
echo "# ten-cycle run: the logic's kit buffers, beside the IP's power, $corner"
grep -E "^power_logic_mw" power.txt

# Take the model's parameters at this corner. Under signoff the model bench of the same run has
# made its block runs by now, and they are read from it; run by hand, they are made here unless
# LOOP_PARAMS names a parameter file of the same cells and corner.
if [ -n "${LOOP_PARAMS:-}" ]; then
    params=$LOOP_PARAMS
    say "agreement: the model's parameters from $params"
else
    source "$root/benches/lib/share.sh"
    blocks=$(shared_folder blocks "$header" "$netlist")
    say "agreement: the model's block runs in $blocks"
    shared_run "$blocks" timed model_blocks env SIGNOFF_DIR="$blocks" SIGNOFF_HEADER="$header" \
        SIGNOFF_NETLIST="$netlist" SIGNOFF_CORNER="$corner" bash "$root/benches/model/blocks.sh" "$corner" \
        >"$run_dir/model_blocks.log" 2>&1 || fail "the model's block runs failed, see $run_dir/model_blocks.log"
    params=$blocks/nahir.params
fi
[ -s "$params" ] || fail "no parameter file at $params"
file_corner=$(awk '$1 == "corner" { print $2 }' "$params")
[ "$file_corner" = "$corner" ] || fail "the parameter file $params is of corner '$file_corner', not $corner"
rows=$(awk -v band=$band '$1 == "osc" && $2 == band { n++ } END { print n + 0 }' "$params")
[ "$rows" -ge 6 ] || fail "the model's parameter file has no whole curve of band $band, the run's band"

# Run the model twice from the stepped run's state at the alignment, once with the stepped
# run's reference edges and once with those of the run without the step
printf 'band %s\ntrim 4\nnint %s\nfrac %s\nseed %s\n' $band $nint $frac $seed >>state_step.txt
grep -v "^ref_edge" state_step.txt >state_model_base.txt
grep "^ref_edge" state_base.txt >>state_model_base.txt
for run in step base; do
    state=$([ $run = step ] && echo state_step.txt || echo state_model_base.txt)
    say "agreement: the model from the state at $aligned_at s with the reference edges of ten_$run"
    "$model" --params "$params" --agreement $state --agreement-out model_$run.txt \
        >>agreement.log 2>&1 || fail "the model's agreement run $run failed, see $run_dir/agreement.log"
done

# Compare the step's response, the stepped run less the run without it, in both
"$meas" agreement --ref 'v(ref)' --div 'v(fdiv)' --vtune 'v(xnahir.vtune)' --aligned 'v(aligned)' \
    --bits 'v(m4),v(m3),v(m2),v(m1),v(m0)' --threshold "$threshold" --latency $latency --step-edge $stepped_edge \
    --base ten_base.txt --model model_step.txt --model-base model_base.txt ten_step.txt \
    >agreement.txt 2>>agreement.log || fail "agreement measure failed, see $run_dir/agreement.log"
echo "# agreement: the response to a $step_ps ps reference step, the stepped run less the run without it, on transistors and in the model from the same state, $corner"
cat agreement.txt
report_minutes
