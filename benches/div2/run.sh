#!/bin/bash
# div2 and obuf testbench

set -u
bench=div2
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh"
cd "$run_dir" || exit 1

# stimulus, run lengths and sweep
# tank_amplitude is the oscillator's swing a side at its calibrated amp code (1.03 to 1.10 V
# differential peak in the osc bench at tt, ss and ff), as the design review's R32 asks.
tank_amplitude=0.5
low_amplitude=0.48
high_amplitude=1.0
nominal_frequency=4.2e9
check_points="3.85e9:$tank_amplitude 4.2e9:$high_amplitude 4.6e9:$tank_amplitude 3.5e9:$low_amplitude 5.0e9:$low_amplitude"
sweep_start=3.5e9
sweep_step=1.5e9
sweep_points=16
settle_cycles=16
measure_cycles=20
timing_steps=200
frequency_steps=50
edge_count=3
max_jobs=2

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

# write the circuit around div2 and obuf
write_circuit() {
    local frequency=$1 amplitude=$2
    cat <<DECK
.include "$header"
.include "$netlist"
.options method=trap

Vcc_div2 vcc_div2 0 {vcc}
Vcc_obuf vcc_obuf 0 {vcc}

* tank model, a sine on vcc behind a kit resistor and part of the tank capacitance
Vtank_p source_p 0 sin({vcc} $amplitude $frequency 0 0 0)
Vtank_n source_n 0 sin({vcc} $amplitude $frequency 0 0 180)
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
XWmmd_p qp 0 cparasitic c=10f $ estimated wire load
XWmmd_n qn 0 cparasitic c=10f $ estimated wire load
DECK
}

# write the transient and the rising crossings of the I output
write_transient() {
    local frequency=$1 steps=$2
    local step stop
    step=$(calc "1 / $frequency / $steps")
    stop=$(calc "2 / $frequency * ($settle_cycles + $measure_cycles + 2)")
    cat <<DECK
.control
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ span \$&span"
let dout = v(ip) - v(in)
unlet origin
meas tran origin when dout=0 rise=$settle_cycles
let k = 0
while k <= $measure_cycles
  let index = $settle_cycles + k
  unlet crossing
  unlet offset
  meas tran crossing when dout=0 rise=\$&index
  let offset = (crossing - origin) * 1e12
  echo "@ rise \$&k \$&offset"
  let k = k + 1
end
DECK
}

# write the timing, power and swing measures of the nominal run
write_nominal_measures() {
    local frequency=$1
    cat <<DECK
let dq = v(qp) - v(qn)
let din = v(tankp) - v(tankn)
let tin = 1 / $frequency
let tout = 2 * tin
let finish = origin + $measure_cycles * tout

* supply currents and voltage
unlet idiv2
unlet iobuf
unlet supply
meas tran idiv2 avg i(vcc_div2) from=\$&origin to=\$&finish
meas tran iobuf avg i(vcc_obuf) from=\$&origin to=\$&finish
meas tran supply avg v(vcc_div2) from=\$&origin to=\$&finish
let idiv2 = -idiv2 * 1e3
let iobuf = -iobuf * 1e3
echo "@ idiv2_ma \$&idiv2"
echo "@ iobuf_ma \$&iobuf"
echo "@ supply_v \$&supply"

* output swing and edges
unlet high
unlet low
meas tran high max v(converter_p) from=\$&origin to=\$&finish
meas tran low min v(converter_p) from=\$&origin to=\$&finish
let swing = (high - low) * 1e3
echo "@ swing_mv \$&swing"
let level20 = low + 0.2 * (high - low)
let level80 = low + 0.8 * (high - low)
let cursor = origin
let k = 0
while k < $edge_count
  unlet t20
  unlet t80
  unlet edge
  meas tran t20 when v(converter_p)=\$&level20 rise=1 td=\$&cursor
  meas tran t80 when v(converter_p)=\$&level80 rise=1 td=\$&t20
  let edge = (t80 - t20) * 1e12
  echo "@ rise_edge \$&k \$&edge"
  let cursor = t80
  unlet t20
  unlet t80
  unlet edge
  meas tran t80 when v(converter_p)=\$&level80 fall=1 td=\$&cursor
  meas tran t20 when v(converter_p)=\$&level20 fall=1 td=\$&t80
  let edge = (t20 - t80) * 1e12
  echo "@ fall_edge \$&k \$&edge"
  let cursor = t20
  let k = k + 1
end

* delay from the falling input crossing, and the Q crossing after each I crossing
let k = 0
while k < 2 * $measure_cycles
  let index = 2 * $settle_cycles + k
  unlet crossing
  unlet input
  unlet quadrature
  unlet delay
  unlet phase
  meas tran crossing when dout=0 cross=\$&index
  let start = crossing - tin
  meas tran input when din=0 fall=1 td=\$&start
  meas tran quadrature when dq=0 cross=1 td=\$&crossing
  let delay = (crossing - input) * 1e12
  let phase = (quadrature - crossing) / tout * 360
  echo "@ delay \$&k \$&delay"
  echo "@ phase \$&k \$&phase"
  let k = k + 1
end
DECK
}

# write the small-signal input admittance at the nominal frequency
write_input_deck() {
    cat <<DECK
* div2 input admittance
.include "$header"
.include "$netlist"
.options method=trap

Vcc_div2 vcc_div2 0 {vcc}
Vcc_obuf vcc_obuf 0 {vcc}
Vin_p tankp 0 dc {vcc} ac 0.5
Vin_n tankn 0 dc {vcc} ac 0.5 180
Xdiv2 vcc_div2 0 tankp tankn ip in qp qn div2
Xobuf vcc_obuf 0 ip in converter_p converter_n obuf
XCconverter_p converter_p 0 cap_cmim w=16.3u l=16.3u
XCconverter_n converter_n 0 cap_cmim w=16.3u l=16.3u
XCmmd_p qp 0 cap_cmim w=4.45u l=4.45u
XCmmd_n qn 0 cap_cmim w=4.45u l=4.45u
XWmmd_p qp 0 cparasitic c=10f $ estimated wire load
XWmmd_n qn 0 cparasitic c=10f $ estimated wire load

.control
ac lin 1 $nominal_frequency $nominal_frequency
let admittance = -i(vin_p) / v(tankp)
let cin = imag(admittance) / (2 * pi * $nominal_frequency) * 1e15
let rin = 1 / real(admittance) / 1e3
let cin = cin[0]
let rin = rin[0]
echo "@ cin_ff \$&cin"
echo "@ rin_kohm \$&rin"
echo "@ done"
.endc
.end
DECK
}

# run one deck and keep its log
simulate() {
    local name=$1
    ngspice -b "$name.cir" > "$name.log" 2>&1
    echo "  $name finished" >&2
}

# keep at most max_jobs runs at a time
throttle() {
    while [ "$(jobs -rp | wc -l)" -ge $max_jobs ]; do
        wait -n
    done
}

# print 1 when every output period is twice the input period within 1 %
divides() {
    local name=$1 frequency=$2
    awk -v f=$frequency -v n=$measure_cycles '
        $1 == "@" && $2 == "rise" { count++; if ($4 == "") bad = 1; time[$3] = $4 }
        END {
            if (count != n + 1 || bad) { print 0; exit }
            for (k = 1; k <= n; k++) {
                deviation = (time[k] - time[k - 1]) * 1e-12 * f / 2 - 1
                if (deviation > 0.01 || deviation < -0.01) { print 0; exit }
            }
            print 1
        }' "$name.log"
}

# read one measured value, failing when it is missing
value() {
    local result
    result=$(awk -v key="$2" '$1 == "@" && $2 == key { print $3 }' "$1.log" | tail -n 1)
    if [ -z "$result" ]; then
        echo "error: measure $2 failed in $1" >&2
        return 1
    fi
    echo "$result"
}

# summarise a repeated measure (mean or max), failing when any is missing
series() {
    local name=$1 key=$2 mode=$3
    awk -v key="$key" -v mode=$mode '
        $1 == "@" && $2 == key {
            count++
            if ($4 == "") { bad = 1; next }
            sum += $4
            if (count == 1 || $4 > top) top = $4
        }
        END {
            if (count == 0 || bad) exit 1
            if (mode == "max") printf "%.6g\n", top
            else printf "%.6g\n", sum / count
        }' "$name.log" || { echo "error: measure $key failed in $name" >&2; return 1; }
}

# write every deck
echo "div2 bench at corner $corner in $run_dir" >&2
{
    echo "* div2 and obuf at $nominal_frequency"
    write_circuit $nominal_frequency $tank_amplitude
    write_transient $nominal_frequency $timing_steps
    write_nominal_measures $nominal_frequency
    echo 'echo "@ done"'
    echo ".endc"
    echo ".end"
} > nominal.cir
write_input_deck > input.cir
names="nominal input"
index=0
for point in $check_points; do
    frequency=${point%%:*}
    amplitude=${point##*:}
    {
        echo "* div2 check at $frequency, amplitude $amplitude"
        write_circuit $frequency $amplitude
        write_transient $frequency $frequency_steps
        echo 'echo "@ done"'
        echo ".endc"
        echo ".end"
    } > check$index.cir
    names="$names check$index"
    index=$((index + 1))
done
for ((index = 0; index < sweep_points; index++)); do
    frequency=$(calc "$sweep_start + $index * $sweep_step")
    {
        echo "* div2 sweep at $frequency, amplitude $low_amplitude"
        write_circuit $frequency $low_amplitude
        write_transient $frequency $frequency_steps
        echo 'echo "@ done"'
        echo ".endc"
        echo ".end"
    } > sweep$index.cir
    names="$names sweep$index"
done

# run them, two at a time
echo "running $(echo $names | wc -w) decks" >&2
for name in $names; do
    rm -f "$name.log"
done
for name in $names; do
    throttle
    simulate $name &
done
wait

# check that every run reached its end
for name in $names; do
    complete=$(awk '$1 == "@" && $2 == "done" { done = 1 }
        $1 == "@" && $2 == "span" && ($3 == "" || $3 < 0.999) { short = 1 }
        END { print (done && !short) ? 1 : 0 }' "$name.log" 2>/dev/null)
    if [ "$complete" != 1 ]; then
        echo "error: simulation $name failed, see $run_dir/$name.log" >&2
        exit 1
    fi
done

# division at the check points
div2_ok=1
index=0
for point in $check_points; do
    frequency=${point%%:*}
    result=$(divides check$index $frequency)
    echo "  check at $frequency Hz, amplitude ${point##*:} V: divides = $result" >&2
    [ "$result" = 1 ] || div2_ok=0
    index=$((index + 1))
done
[ "$(divides nominal $nominal_frequency)" = 1 ] || div2_ok=0

# highest frequency of the sweep below which every point divides
div2_max_ghz=0
for ((index = 0; index < sweep_points; index++)); do
    frequency=$(calc "$sweep_start + $index * $sweep_step")
    result=$(divides sweep$index $frequency)
    echo "  sweep at $frequency Hz: divides = $result" >&2
    [ "$result" = 1 ] || break
    div2_max_ghz=$(calc "$frequency / 1e9")
done

# figures of the nominal run
supply=$(value nominal supply_v) || exit 1
idiv2=$(value nominal idiv2_ma) || exit 1
iobuf=$(value nominal iobuf_ma) || exit 1
swing=$(value nominal swing_mv) || exit 1
rise_edge=$(series nominal rise_edge max) || exit 1
fall_edge=$(series nominal fall_edge max) || exit 1
delay=$(series nominal delay mean) || exit 1
phase=$(series nominal phase mean) || exit 1
cin=$(value input cin_ff) || exit 1
rin=$(value input rin_kohm) || exit 1

echo "div2_ok = $div2_ok"
echo "div2_max_ghz = $div2_max_ghz"
echo "div2_power_mw = $(calc "$idiv2 * $supply")"
echo "obuf_power_mw = $(calc "$iobuf * $supply")"
echo "obuf_swing_mv = $swing"
echo "obuf_edge_ps = $(calc "($rise_edge > $fall_edge) ? $rise_edge : $fall_edge")"
echo "div2_iq_error_deg = $(calc "($phase > 90) ? $phase - 90 : 90 - $phase")"
echo "div2_delay_ps = $delay"
echo "div2_cin_ff = $cin"
echo "div2_rin_kohm = $rin"
