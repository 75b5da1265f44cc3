#!/usr/bin/env bash
# MASH co-simulation demonstration

set -euo pipefail

bench=cosim
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh"
cd "$run_dir"

integer_mode=0
dither_enable=1
nint=13
frac=996147
seed=2a5f3c
cycles=100
period=6.6667e-9

fail() {
    echo "error: $*" >&2
    echo "cosim_ok = 0"
    exit 1
}

# Build the co-simulated MASH
echo "cosim: build" >&2
bash "$root/rtl/build_cosim.sh" "$run_dir" >build.log 2>&1 || fail "build failed, see $run_dir/build.log"

# Take the reference sequence from a plain vvp run of the same RTL
echo "cosim: reference sequence from vvp" >&2
iverilog -g2012 -Wall -Wno-timescale -o mash_sequence.vvp \
    "$root/benches/cosim/mash_sequence.sv" "$root/rtl/mash.sv" >reference.log 2>&1 \
    || fail "reference build failed, see $run_dir/reference.log"
vvp -N mash_sequence.vvp +integer_mode=$integer_mode +dither_enable=$dither_enable \
    +nint=$nint +frac=$frac +seed=$seed +cycles=$cycles >reference.txt 2>>reference.log \
    || fail "reference run failed, see $run_dir/reference.log"
[ "$(wc -l <reference.txt)" -eq "$cycles" ] || fail "reference run gave a short sequence"

# Spell each constant input as digital nodes, most significant bit first
bits() {
    local value=$1 width=$2 out="" i
    for ((i = width - 1; i >= 0; i--)); do
        if (((value >> i) & 1)); then out+=" hi"; else out+=" lo"; fi
    done
    echo "$out"
}
inputs="fdiv_d rst_n_d$(bits $integer_mode 1)$(bits $dither_enable 1)$(bits $nint 5)"
inputs+="$(bits $frac 20)$(bits $((16#$seed)) 23)"

# Write the deck
# The reset is released half a cycle before an edge, and the run ends one cycle
# after the last sampled edge.
release=$(awk -v p=$period 'BEGIN { printf "%.6g", 2e-9 + 3.5 * p }')
stop=$(awk -v p=$period -v n=$cycles 'BEGIN { printf "%.6g", 2e-9 + (n + 5) * p }')
cat >deck.sp <<DECK
* MASH co-simulation demonstration
.include "$header"
.include "$stdcells"

vdd vdd 0 {vdd}

* clock and reset through 50 ohm sources and kit buffers
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {$period/2-100p} $period)
rclk clk_src clk_in 50
xclk fdiv clk_in vdd 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 $release 0 {$release+100p} {vdd})
rrst rst_src rst_in 50
xrst rst_n rst_in vdd 0 sg13g2_buf_1

* bridges into the co-simulation
abridge_in [fdiv rst_n] [fdiv_d rst_n_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
ahi hi tie_hi
alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)

* co-simulated MASH
amash [$inputs] [m4 m3 m2 m1 m0] mash_vvp
.model mash_vvp d_cosim(simulation="ivlng" sim_args=["$run_dir/mash_cosim.vvp"] delay=1p)

* modulus bits through kit buffers, each loaded by a kit inverter
abridge_out [m4 m3 m2 m1 m0] [d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbuf4 modulus4 d4 vdd 0 sg13g2_buf_1
xbuf3 modulus3 d3 vdd 0 sg13g2_buf_1
xbuf2 modulus2 d2 vdd 0 sg13g2_buf_1
xbuf1 modulus1 d1 vdd 0 sg13g2_buf_1
xbuf0 modulus0 d0 vdd 0 sg13g2_buf_1
xload4 load4 modulus4 vdd 0 sg13g2_inv_1
xload3 load3 modulus3 vdd 0 sg13g2_inv_1
xload2 load2 modulus2 vdd 0 sg13g2_inv_1
xload1 load1 modulus1 vdd 0 sg13g2_inv_1
xload0 load0 modulus0 vdd 0 sg13g2_inv_1

.tran 5p $stop 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata $run_dir/waves.txt v(vdd) v(fdiv) v(rst_n) v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0)
.endc
.end
DECK

# Simulate
echo "cosim: ngspice, $cycles cycles after reset" >&2
rm -f waves.txt
ngspice -b deck.sp >ngspice.log 2>&1 || fail "ngspice failed, see $run_dir/ngspice.log"
[ -s waves.txt ] || fail "ngspice wrote no waveforms, see $run_dir/ngspice.log"

# Sample the buffered bits half a cycle after every clock edge that follows the release
awk -v p=$period '
    NR == 1 { next }
    {
        t = $1; half = $2 / 2
        if (!released && $4 > half) released = 1
        if (released && previous != "" && previous <= half && $3 > half)
            target[++edges] = t + p / 2
        previous = $3
        if (taken < edges && t >= target[taken + 1]) {
            taken++
            print ($5 > half) * 16 + ($6 > half) * 8 + ($7 > half) * 4 + ($8 > half) * 2 + ($9 > half)
        }
    }' waves.txt >sampled.txt

# Compare with the reference
compared=$(paste -d ' ' sampled.txt reference.txt | awk 'NF == 2' | wc -l)
mismatches=$(paste -d ' ' sampled.txt reference.txt | awk 'NF == 2 && $1 != $2' | wc -l)
distinct=$(sort -u reference.txt | wc -l)
echo "cosim: $compared cycles compared, $mismatches differ, $distinct distinct moduli" >&2

echo "cosim_cycles = $compared"
echo "cosim_mismatches = $mismatches"
if [ "$compared" -ne "$cycles" ] || [ "$mismatches" -ne 0 ] || [ "$distinct" -lt 2 ]; then
    echo "cosim_ok = 0"
    exit 1
fi
echo "cosim_ok = 1"
