# Pump, filter and divider decks of the model bench

# Source with header, netlist, stdcells, root and supply set.

reference_period=6.6667
charge_offsets="0.05 0.2 0.4 0.7 1.0 1.2"
charge_hold=6

# write the bias and pump with static drives, vcp forced through vam
pump_static_part() {
    cat <<DECK
.include "$header"
.include "$stdcells"
.include "$netlist"

* supplies and static logic through kit buffers
vsup vdd 0 {vdd}
ven en_src 0 $supply
vtrim2 trim2_src 0 $supply
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vup up_src 0 0
vupb upb_src 0 $supply
vdn dn_src 0 0
vdnb dnb_src 0 $supply
DECK
    local name
    for name in en trim2 trim1 trim0 up upb dn dnb; do
        echo "r$name ${name}_src ${name}_in 50"
        echo "x${name}_buf $name ${name}_in vdd 0 sg13g2_buf_2"
    done
    cat <<DECK

* bias into the pump
xbias vdd 0 en trim2 trim1 trim0 ibias holdref cpbias
xpump vdd 0 en up upb dn dnb ibias vcp cpsw
vam vcp filter 0
vfilter filter 0 dc 0.6 ac 1
DECK
}

# write the static deck: UP and DN currents against vcp, then each trim code at 0.6 V
pump_static_deck() {
    echo "* model bench, pump currents"
    pump_static_part
    cat <<DECK

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* currents against vcp
alter vup dc = $supply
alter vupb dc = 0
dc vfilter 0.35 0.85 0.05
wrdata pump_up.txt i(vam)
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vfilter 0.35 0.85 0.05
wrdata pump_dn.txt i(vam)
alter vdn dc = 0
alter vdnb dc = $supply

* current at each trim code, UP and DN in turn
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor(\$code / 4)
  let bit1 = floor(\$code / 2) - 2 * bit2
  let bit0 = \$code - 2 * floor(\$code / 2)
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vtrim2 dc = \$&level2
  alter vtrim1 dc = \$&level1
  alter vtrim0 dc = \$&level0
  alter vup dc = $supply
  alter vupb dc = 0
  op
  echo "@ trim_up \$code \$&i(vam)"
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  echo "@ trim_dn \$code \$&i(vam)"
  alter vdn dc = 0
  alter vdnb dc = $supply
end
echo "@ done"
.endc
.end
DECK
}

# write the noise deck: one current on at a time into vcp, the current through vam read by a
# noiseless transresistance of 1 ohm
pump_noise_deck() {
    echo "* model bench, pump noise"
    pump_static_part
    cat <<DECK
hsense noise_out 0 vam 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
alter vup dc = $supply
alter vupb dc = 0
noise v(noise_out) vfilter dec 5 1k 10g
setplot noise1
wrdata pump_noise_up.txt onoise_spectrum
setplot const
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
noise v(noise_out) vfilter dec 5 1k 10g
setplot noise3
wrdata pump_noise_dn.txt onoise_spectrum
echo "@ done"
.endc
.end
DECK
}

# write the charge deck: the PFD, bias and pump into the filter held at 0.6 V, one offset of
# fdiv against the reference a cycle, as listed in the table (ns, positive when fdiv is late)
pump_charge_deck() {
    local table=$1 start=2 edge=0.1 div_high=1
    local cycles stop
    cycles=$(wc -l < "$table")
    stop=$(awk -v n="$cycles" -v p="$reference_period" -v t0="$start" 'BEGIN { printf "%.4f", t0 + n * p }')
    echo "* model bench, pump charge against the phase offset"
    cat <<DECK
.include "$header"
.include "$stdcells"
.include "$netlist"

vsup vdd 0 {vdd}

* reference and divider edges through source impedance and kit buffers
DECK
    awk -v p="$reference_period" -v t0="$start" -v e="$edge" -v dh="$div_high" '
        function ramp(t, lo, hi) { return sprintf(" %.4fn %s %.4fn %s", t - e / 2, lo, t + e / 2, hi) }
        { ref_t[NR] = t0 + (NR - 1) * p; offset[NR] = $1 }
        END {
            line = "vref_src ref_src 0 pwl(0 0"
            for (k = 1; k <= NR; k++)
                line = line ramp(ref_t[k], 0, "{vdd}") ramp(ref_t[k] + p / 2, "{vdd}", 0)
            print line ")"
            line = "vdiv_src div_src 0 pwl(0 0"
            for (k = 1; k <= NR; k++) {
                t = ref_t[k] + offset[k]
                line = line ramp(t, 0, "{vdd}") ramp(t + dh, "{vdd}", 0)
            }
            print line ")"
        }' "$table"
    cat <<DECK
rref_src ref_src ref_in 50
rdiv_src div_src div_in 50
xref_buf ref ref_in vdd 0 sg13g2_buf_2
xdiv_buf fdiv div_in vdd 0 sg13g2_buf_2
vclear clear_in 0 0
xclear_buf late_clear clear_in vdd 0 sg13g2_buf_2
ven en_in 0 $supply
xen_buf en en_in vdd 0 sg13g2_buf_2
vtrim2 trim2_in 0 $supply
xtrim2_buf trim2 trim2_in vdd 0 sg13g2_buf_2
vtrim1 trim1_in 0 0
xtrim1_buf trim1 trim1_in vdd 0 sg13g2_buf_2
vtrim0 trim0_in 0 0
xtrim0_buf trim0 trim0_in vdd 0 sg13g2_buf_2

* detector, bias and pump into the filter, held at 0.6 V through 10 kOhm
* The PFD's flops can settle with UP high in the operating point (they do at ss), and the pump's
* full current then sets the held node far above 0.6 V. The filter's nodes are set at 0.6 V for
* the operating point, so only the current until the first reset reaches them.
xpfd vdd 0 ref fdiv up upb dn dnb late late_clear pfd
xbias vdd 0 en trim2 trim1 trim0 ibias holdref cpbias
xpump vdd 0 en up upb dn dnb ibias vcp cpsw
vam vcp filter 0
xfilter vdd 0 filter vtune 0 holdref lf
xvaractor vtune 0 cap_cmim w=25.8u l=25.8u
rset filter set 10k
vset set 0 0.6
.ic v(filter)=0.6 v(vtune)=0.6 v(xfilter.c1top)=0.6

* Charge is resolved to about 0.05 fC, which needs a step of 10 ps, finer than for timing.
* KLU runs the deck about 8 % faster than the default sparse solver, with every cycle's charge
* the same within 0.0001 fC (both sides at tt).
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p ${stop}n
let span = time[length(time) - 1] / ${stop}e-9
echo "@ span \$&span"
DECK
    awk -v p="$reference_period" -v t0="$start" '
        {
            t = t0 + (NR - 1) * p - 1.5
            printf "let charge = 1\nmeas tran charge integ i(vam) from=%.4fn to=%.4fn\n", t, t + p
            printf "echo \"@ charge %d %s $&charge\"\n", NR, $1
        }' "$table"

    # edges of the delayed drives and of the switch in the last lead cycle, where both pulses
    # start together
    local lead from name edge
    lead=$(awk '$1 != 0 { exit } { n = NR } END { print n }' "$table")
    from=$(awk -v p="$reference_period" -v t0="$start" -v k="$lead" 'BEGIN { printf "%.4fn", t0 + (k - 1) * p - 1 }')
    echo "let half = $supply / 2"
    for name in upd dnd lfs_open; do
        for edge in rise fall; do
            echo "let ${name}_$edge = -1"
            echo "meas tran ${name}_$edge when v(xpump.$name)=\$&half $edge=1 td=$from"
        done
    done
    cat <<DECK
echo "@ lfs \$&upd_rise \$&dnd_rise \$&lfs_open_rise \$&upd_fall \$&dnd_fall \$&lfs_open_fall"
echo "@ done"
.endc
.end
DECK
}

# write the filter deck: the loop filter alone, a test current into vcp, and vcp held at 0.6 V
# through 10 MOhm. The oscillating varactors' load on vtune comes from the oscillator's step runs
# (osc_vtune_load), because the core's AC input at an operating point without oscillation is
# not the load that the loop sees.
filter_deck() {
    echo "* model bench, filter impedance"
    cat <<DECK
.include "$header"
.include "$netlist"

vvdd vdd 0 {vdd}
xfilter vdd 0 vcp vtune 0 0 lf
rset vcp set 10meg
vset set 0 0.6
itest 0 vcp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
echo "@ vtune \$&v(vtune)"
ac dec 20 1k 1g
let z_real = real(v(vcp))
let z_imag = imag(v(vcp))
let h_real = real(v(vtune) / v(vcp))
let h_imag = imag(v(vtune) / v(vcp))
wrdata filter_ac.txt z_real z_imag h_real h_imag
echo "@ done"
.endc
.end
DECK
}

# write the divider deck: the MMD behind the /2's Q output, its modulus register clocked by
# fdiv through kit buffers, over a list of moduli
mmd_deck() {
    local frequency=$1 states=$2 total=$3
    local period edge step stop ramp=1e-9 register_delay=150e-12 output
    period=$(awk -v f="$frequency" 'BEGIN { printf "%.6g", 1 / f }')
    edge=$(awk -v p="$period" 'BEGIN { printf "%.6g", p / 4 }')
    step=$(awk -v p="$period" 'BEGIN { printf "%.6g", p / 50 }')
    stop=$(awk -v p="$period" -v n="$total" 'BEGIN { printf "%.6g", (n + 24) * p }')
    cat <<DECK
* model bench, MMD at $frequency Hz
.include "$header"
.include "$netlist"
.include "$stdcells"
.include "$root/blocks/top/mmd.sp"

* The latches have no operating point that Newton finds from a cold guess, so every supply
* ramps from zero.
Vcc_mmd vcc_mmd 0 pwl(0 0 $ramp {vcc})
Vdd_mmd vdd_mmd 0 pwl(0 0 $ramp {vdd})
Vdd_bench vdd_bench 0 pwl(0 0 $ramp {vdd})
Vcc_source vcc_source 0 pwl(0 0 $ramp {vcc})

* div2 Q output, 0.3 V swing under vcc behind its 190 ohm loads
Vsource_p source_p vcc_source pulse(-0.3 0 0 $edge $edge $edge $period)
Vsource_n source_n vcc_source pulse(0 -0.3 0 $edge $edge $edge $period)
XRsource_p source_p inp 0 rppd w=4u l=2.7u b=0
XRsource_n source_n inn 0 rppd w=4u l=2.7u b=0

Xmmd vcc_mmd vdd_mmd 0 inp inn m4 m3 m2 m1 m0 fdiv f8 mmd
Xpfd_pin pfd_pin fdiv vdd_bench 0 sg13g2_inv_1
Xlogic_pin logic_pin fdiv vdd_bench 0 sg13g2_inv_1
XWfdiv fdiv 0 cparasitic c=5f
Xfcnt_pin fcnt_pin f8 vdd_bench 0 sg13g2_inv_1
XWf8 f8 0 cparasitic c=10f

* modulus register clocked by fdiv
Afdiv_digital [fdiv] [fdiv_digital] clock_bridge
.model clock_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Aconstant constant low_level
.model low_level d_pulldown(load=1e-15)
Aregister [constant] fdiv_digital constant [m4_state m3_state m2_state m1_state m0_state] register
.model register d_state(clk_delay=$register_delay reset_delay=1p state_file="$states" reset_state=0)
Aregister_out [m4_state m3_state m2_state m1_state m0_state] [m4_drive m3_drive m2_drive m1_drive m0_drive] register_bridge
.model register_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
DECK
    for output in m4 m3 m2 m1 m0; do
        echo "XR$output ${output}_drive ${output}_in 0 rppd w=0.5u l=1.8u b=0"
        echo "Xbuffer_$output $output ${output}_in vdd_bench 0 sg13g2_buf_1"
        echo "XW$output $output 0 cparasitic c=5f"
    done
    cat <<DECK

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran $step $stop 0 $step
let span = time[length(time) - 1] / $stop
echo "@ span \$&span"
wrdata mmd.txt v(fdiv) v(f8) v(inp) v(inn) v(m4) v(m3) v(m2) v(m1) v(m0)
echo "@ done"
.endc
.end
DECK
}

# write the control lines that find where a node crosses mid-swing as a source's level is swept,
# each sweep a hundred times finer than the last, and take .noise of the node there, at the node
# and referred to the source
# The paths have gains of a thousand or more, so a coarse step alone leaves the node near a rail.
switching_noise() {
    local name=$1 source=$2 node=$3 low=$4 high=$5 step=$6 fine
    cat <<DECK
dc $source $low $high $step
let level = -1
meas dc level when v($node)=\$&half cross=1
DECK
    for fine in 1e-2 1e-4; do
        cat <<DECK
let from = level - 2 * $step * $fine * 100
let to = level + 2 * $step * $fine * 100
dc $source \$&from \$&to $(awk -v s="$step" -v f="$fine" 'BEGIN { printf "%.6g", s * f }')
let level = -1
meas dc level when v($node)=\$&half cross=1
DECK
    done
    cat <<DECK
echo "@ $name level \$&level"
alter $source dc = \$&level
op
echo "@ $name output \$&v($node)"
noise v($node) $source dec 10 1k 20g
setplot previous
wrdata ${name}_noise.txt onoise_spectrum inoise_spectrum
setplot const
alter $source dc = 0
DECK
}

# write the control block's start for a switching point's noise runs
noise_control() {
    cat <<DECK
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let half = $supply / 2

DECK
}

# write the PFD's noise deck: the reference input inverter at the reference level that puts its
# output at mid-swing, and one edge for its slope there
# The clock gate after it follows the flop's state, which an operating point does not keep, so
# the gate, the flop and the drivers are not in this run.
pfd_noise_deck() {
    cat <<DECK
* model bench, PFD noise at the switching point
.include "$header"
.include "$stdcells"
.include "$netlist"

vsup vdd 0 {vdd}

* a reset, then a lone reference edge, behind a level for the sweep
* The reference comes straight from the sources, so that no driver's noise is counted.
vref_level ref_level 0 dc 0 ac 1
vref_edge ref ref_level pwl(0 0 0.95n 0 1.05n {vdd} 2.45n {vdd} 2.55n 0 3.95n 0 4.05n {vdd})
vdiv_src div_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0)
rdiv_src div_src div_in 50
xdiv_buf fdiv div_in vdd 0 sg13g2_buf_2
vclear clear_in 0 0
xclear_buf late_clear clear_in vdd 0 sg13g2_buf_2

* detector, its outputs loaded by the pump's inverters
xpfd vdd 0 ref fdiv up upb dn dnb late late_clear pfd
XWup up 0 cparasitic c=8f
XWupb upb 0 cparasitic c=8f
XWdn dn 0 cparasitic c=8f
XWdnb dnb 0 cparasitic c=8f

DECK
    noise_control
    switching_noise pfd vref_level xpfd.refb 0 "$supply" 0.02
    cat <<DECK

* slope of the inverter's output at its falling crossing after the reset
* The transient comes last, because the sweeps after a transient read wrong node voltages.
tran 5p 4.6n
let rate = deriv(v(xpfd.refb))
let slope = -1
meas tran slope find rate when v(xpfd.refb)=\$&half fall=1 td=3.5n
echo "@ pfd slope \$&slope"
let rate = deriv(v(ref))
let slope = -1
meas tran slope find rate when v(ref)=\$&half rise=1 td=3.5n
echo "@ pfd input_slope \$&slope"
echo "@ done"
.endc
.end
DECK
}

# write the MMD's noise deck: the converter that clocks fdiv's retiming latch, the latch and the
# fdiv buffer, each with its input at the level that puts its output at mid-swing
# A copy of the buffer with the same loads takes its own input level, because the latch and
# buffer together have too much gain for a sweep to hold fdiv at mid-swing.
# The converter is driven as the MMD run drives the MMD, 0.3 V under vcc behind 190 ohm with
# edges of a quarter of a 2.1 GHz cycle.
mmd_noise_deck() {
    local edge=119p
    cat <<DECK
* model bench, MMD noise at the switching points
.include "$header"
.include "$stdcells"
.include "$netlist"

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* converter behind the toggle latch's loads
vconvert_level convert_level 0 dc 0 ac 1
vconvert_p source_p convert_level pulse({vcc - 0.3} {vcc} 0.5n $edge $edge 1.5n 3.5n)
vconvert_n source_n 0 pulse({vcc} {vcc - 0.3} 0.5n $edge $edge 1.5n 3.5n)
XRsource_p source_p cml_p 0 rppd w=4u l=2.7u b=0
XRsource_n source_n cml_n 0 rppd w=4u l=2.7u b=0
xconvert vcc vdd 0 cml_p cml_n f8 f8b cml2cmos
xf8_load cell3_clock f8 vdd 0 sg13g2_inv_1
xf8_pin fcnt_pin f8 vdd 0 sg13g2_inv_1
XWf8 f8 0 cparasitic c=10f

* retiming latch and fdiv buffer, loaded as in mmd_ext and the MMD run
vclock_level clock_level 0 dc 0 ac 1
vclock_edge clock clock_level pwl(0 0 1.95n 0 2.05n {vdd})
xlatch retimed old_value new_value clock vdd 0 sg13g2_mux2_1
vold old_value 0 0
vnew new_value 0 {vdd}
xfdiv_buffer fdiv retimed vdd 0 sg13g2_buf_2
XWfdiv_ext fdiv 0 cparasitic c=3f
xpfd_pin pfd_pin fdiv vdd 0 sg13g2_inv_1
xlogic_pin logic_pin fdiv vdd 0 sg13g2_inv_1
XWfdiv fdiv 0 cparasitic c=5f
vbuffer_level buffer_in 0 dc 0 ac 1
xbuffer_copy fdiv_copy buffer_in vdd 0 sg13g2_buf_2
XWcopy_ext fdiv_copy 0 cparasitic c=3f
xcopy_pfd_pin copy_pfd_pin fdiv_copy vdd 0 sg13g2_inv_1
xcopy_logic_pin copy_logic_pin fdiv_copy vdd 0 sg13g2_inv_1
XWcopy fdiv_copy 0 cparasitic c=5f

DECK
    noise_control
    switching_noise mmd_convert vconvert_level f8b 0 0.6 0.0005
    switching_noise mmd_latch vclock_level retimed 0 "$supply" 0.002
    switching_noise mmd_buffer vbuffer_level fdiv_copy 0 "$supply" 0.002
    cat <<DECK

* slopes at the crossings, last as in the PFD deck
tran 1p 3n
let rate = deriv(v(f8b))
let slope = -1
meas tran slope find rate when v(f8b)=\$&half fall=1
echo "@ mmd_convert slope \$&slope"
let input = v(cml_p) - v(cml_n)
let rate = deriv(input)
let slope = -1
meas tran slope find rate when input=0 rise=1
echo "@ mmd_convert input_slope \$&slope"
let rate = deriv(v(retimed))
let slope = -1
meas tran slope find rate when v(retimed)=\$&half rise=1
echo "@ mmd_latch slope \$&slope"
let rate = deriv(v(fdiv))
let slope = -1
meas tran slope find rate when v(fdiv)=\$&half rise=1
echo "@ mmd_buffer slope \$&slope"
echo "@ done"
.endc
.end
DECK
}

# write the two charge decks, UP and DN, with the offsets of fdiv against the reference in ns,
# each held for charge_hold cycles, leads first
# A slow phase error sees the charge of an offset held from cycle to cycle, and the filter node
# carries each cycle's step into the next, so one side's offsets rise in turn and the reader
# takes each one's last cycle.
write_charge_decks() {
    local side sign offset value cycle
    for side in up dn; do
        sign=""
        [ $side = dn ] && sign=-
        for offset in 0 $charge_offsets; do
            [ $offset = 0 ] && value=0 || value=$sign$offset
            for ((cycle = 0; cycle < charge_hold; cycle++)); do
                echo "$value"
            done
        done > pump_charge_$side.cycles
        pump_charge_deck pump_charge_$side.cycles > pump_charge_$side.cir
    done
}
