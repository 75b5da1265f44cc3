#!/usr/bin/env bash
# Pump bench

set -euo pipefail
bench=pump
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh"
cd "$run_dir"

supply=${SIGNOFF_VDD:-$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$header")}
period=6.6667
edge=0.1
div_high=1
t_first=2
voltages="0.35 0.6 0.85"
cold_temp=-40
cold_vdd=1.14

# The trim deck holds the pump's en high through its own pin. The PFD-driven decks raise en
# from a kit buffer after the detector's first reset, because its flops can settle with UP
# high in the operating point.
pump_instance="xpump vdd 0 vdd up upb dn dnb ibias vcp cpsw"
driven_pump="xpump vdd 0 en up upb dn dnb ibias vcp cpsw"
bias_instance="xbias vdd 0 bias_en trim2 trim1 trim0 ibias holdref cpbias"
detector_instance="xpfd vdd 0 ref fdiv up upb dn dnb late 0 pfd"
reset_edge=0.2
enable_edge=1.8

# The band search gives the bias this long before release.
release_us=16
start_cycles=12

log() { echo "pump: $*" >&2; }

# Offsets of UP against DN in ps, one row a reference cycle. Positive means UP leads. The
# lead rows let the replica and hold loops settle, and the zero row is taken twice. The
# slope rows alternate in sign so that vcp returns after each pair.
cat > pulse.cycles <<'TABLE'
0 lead
0 lead
0 zero
10 step
-10 step
25 step
-25 step
50 step
-50 step
0 zero
100 slope
-100 slope
400 slope
-400 slope
700 slope
-700 slope
1200 slope
-1200 slope
TABLE

# Follow every slope row with four settle rows at zero offset. After a long pulse vhold is tens
# of mV off vcp, and the pump node moves part of the pulse's charge at the next few overlaps,
# which the loop counts with the pulse. A settle row's charge less the zero rows' mean is added
# to its slope row. The fine rows keep one cycle each, because a 50 ps pulse leaves under
# 0.1 fC for later cycles.
settle_rows=4
awk -v n="$settle_rows" '{ print } $2 == "slope" { for (k = 0; k < n; k++) print "0 settle" }' pulse.cycles > offset.cycles

# Only the zero rows are needed with the switch held closed. The cold decks take the fine rows
# and three slope rows a side, enough to fit each side's line, each with its first settle row
# only, which carries most of the late charge, to keep the bench's cost down.
head -3 offset.cycles > fault.cycles
head -10 offset.cycles > fine.cycles
awk '
    NR <= 10 { print; next }
    $2 == "slope" { keep = ($1 == 100 || $1 == -100 || $1 == 400 || $1 == -400 || $1 == 1200 || $1 == -1200); settled = 0 }
    $2 == "slope" && keep { print; next }
    $2 == "settle" && keep && !settled { print; settled = 1 }' offset.cycles > cold.cycles

# A mismatch sample (SIGNOFF_SEED set) is judged on its static phase error alone, so it runs
# the fine rows only, at the three levels.
sample=${SIGNOFF_SEED:-}
offset_table=offset.cycles
if [ -n "$sample" ]; then
    offset_table=fine.cycles
fi

# build the cell list with the switch held closed
mkdir -p fault/blocks
cp "$root/blocks/cpsw.sp" fault/blocks/cpsw.sp
if ! patch -s -p1 -d fault < "$root/tests/faults/lfs_held_closed.patch"; then
    log "error: tests/faults/lfs_held_closed.patch does not apply to blocks/cpsw.sp"
    exit 1
fi
awk '/^\.subckt cpsw / { skip = 1 } !skip { print } skip && /^\.ends/ { skip = 0 }' "$netlist" > fault/cells.spice
cat fault/blocks/cpsw.sp >> fault/cells.spice

# write the static logic of a deck through source impedance and kit buffers: name and level
write_logic() {
    local name level
    for pair in "$@"; do
        name=${pair%=*}
        level=${pair#*=}
        echo "v$name ${name}_src 0 $level"
        echo "r$name ${name}_src ${name}_in 50"
        echo "x${name}_buf $name ${name}_in vdd 0 sg13g2_buf_2"
    done
}

# write the reference and divider edges of one cycle table. The later edge of each row is at
# the row's time, and a first pair resets the detector before the pump is enabled.
write_sources() {
    local table=$1 level=$2
    awk -v p="$period" -v t0="$t_first" -v e="$edge" -v dh="$div_high" -v v="$level" \
        -v first="$reset_edge" -v enable="$enable_edge" '
        function ramp(t, lo, hi) { return sprintf(" %.4fn %s %.4fn %s", t - e / 2, lo, t + e / 2, hi) }
        {
            t = t0 + (NR - 1) * p; d = $1 / 1000
            ref_t[NR] = d > 0 ? t - d : t; div_t[NR] = d < 0 ? t + d : t
        }
        END {
            line = "vref_src ref_src 0 pwl(0 0" ramp(first, 0, v) ramp(first + dh, v, 0)
            for (k = 1; k <= NR; k++)
                line = line ramp(ref_t[k], 0, v) ramp(ref_t[k] + p / 2, v, 0)
            print line ")"
            line = "vdiv_src div_src 0 pwl(0 0" ramp(first, 0, v) ramp(first + dh, v, 0)
            for (k = 1; k <= NR; k++)
                line = line ramp(div_t[k], 0, v) ramp(div_t[k] + dh, v, 0)
            print line ")"
            print "ven en_src 0 pwl(0 0" ramp(enable, 0, v) ")"
        }' "$table"
}

# write the charge measures of one cycle table, the charge around each zero row's overlap,
# and the idle offsets and switch timing of the first zero row
write_measures() {
    local table=$1 level=$2
    awk -v p="$period" -v t0="$t_first" -v half="$(awk -v v="$level" 'BEGIN { print v / 2 }')" '
        NR == 3 {
            t = t0 + (NR - 1) * p
            printf "meas tran idle_vcp find v(vcp) at=%.4fn\n", t - 0.1
            printf "meas tran idle_hold find v(xpump.vhold) at=%.4fn\n", t - 0.1
            printf "meas tran idle_replica find v(xpump.replica) at=%.4fn\n", t - 0.1
            printf "meas tran up_on when v(xpump.upd_b)=%s fall=1 from=%.4fn\n", half, t
            printf "meas tran dn_on when v(xpump.dnd)=%s rise=1 from=%.4fn\n", half, t
            printf "meas tran up_in when v(up)=%s rise=1 from=%.4fn\n", half, t - 1
            printf "meas tran dn_in when v(dn)=%s rise=1 from=%.4fn\n", half, t - 1
        }
        {
            t = t0 + (NR - 1) * p
            printf "meas tran q_%d integ i(vam) from=%.4fn to=%.4fn\n", NR, t - 2, t - 2 + p
            printf "meas tran v_%d find v(vcp) at=%.4fn\n", NR, t - 2 + p
            if (NR == 1) printf "meas tran v_0 find v(vcp) at=%.4fn\n", t - 2
            if ($2 != "zero") next

            # The window runs from just before UP reaches the pump to 2.5 ns after it falls, so
            # it follows the reset overlap of the detector and holds the switch closing and the
            # pump node settling at every corner.
            printf "meas tran window_start_%d when v(up)=%s rise=1 from=%.4fn\n", NR, half, t - 1
            printf "meas tran window_end_%d when v(up)=%s fall=1 from=%.4fn\n", NR, half, t - 1
            printf "let from_%d = window_start_%d - 0.1e-9\n", NR, NR
            printf "let to_%d = window_end_%d + 2.5e-9\n", NR, NR
            printf "meas tran g_%d integ i(vam) from=$&from_%d to=$&to_%d\n", NR, NR, NR
        }' "$table"
}

# write one PFD-driven pump deck: file tag, cell list, cycle table, vcp level, and optionally
# the supply and temperature that replace the corner's
write_pump_deck() {
    local name=$1 cells=$2 table=$3 level=$4
    local deck_vdd=${5:-$supply} deck_temp=${6:-}
    local cycles stop temp_line=""
    cycles=$(wc -l < "$table")
    stop=$(awk -v n="$cycles" -v p="$period" -v t0="$t_first" 'BEGIN { printf "%.4f", t0 - 2 + n * p + 0.05 }')
    [ -n "$deck_temp" ] && temp_line="option temp=$deck_temp"
    write_sources "$table" "$deck_vdd" > "$name.sources"
    write_measures "$table" "$deck_vdd" > "$name.measures"
    cat > "$name.cir" <<DECK
* pump bench, $name
.include "$header"
.include "$stdcells"
.include "$cells"

vsup vdd 0 $deck_vdd

* reference and divider edges and the pump's enable through source impedance and kit buffers
.include "$run_dir/$name.sources"
rref_src ref_src ref_in 50
rdiv_src div_src div_in 50
ren en_src en_in 50
xref_buf ref ref_in vdd 0 sg13g2_buf_2
xdiv_buf fdiv div_in vdd 0 sg13g2_buf_2
xen_buf en en_in vdd 0 sg13g2_buf_2

* bias at trim 4, its static pins tied as the logic holds them, which saves the run five
* buffers
vbias_en bias_en 0 $deck_vdd
vtrim2 trim2 0 $deck_vdd
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* detector, bias and pump into the filter, held at the set level through 1 MOhm
$detector_instance
$bias_instance
$driven_pump
xup_wire up 0 cparasitic c=5f
xupb_wire upb 0 cparasitic c=5f
xdn_wire dn 0 cparasitic c=5f
xdnb_wire dnb 0 cparasitic c=5f
vam vcp filter 0
xfilter vdd 0 filter vtune 0 holdref lf
xvaractor vtune 0 cap_cmim w=25.8u l=25.8u
rset filter set 1meg
vset set 0 $level
* Guess the filter's nodes, because the pump is idle and 1 MOhm sets them at the level anyway.
* run_deck forces them instead where the operating point fails.
.nodeset v(filter)=$level v(vtune)=$level v(xfilter.c1top)=$level

.control
$temp_line
* Charge is resolved to about 0.05 fC, which needs a step of 10 ps, finer than for timing.
tran 10p ${stop}n
.include "$run_dir/$name.measures"
wrdata $name.current i(vam)
.endc
.end
DECK
}

# write the static deck of one supply and temperature: the UP and DN currents with vcp forced
# at each level, and the pump's own capacitance at vcp
write_static_deck() {
    local name=$1 deck_vdd=$2 deck_temp=${3:-}
    local level tag temp_line=""
    [ -n "$deck_temp" ] && temp_line="option temp=$deck_temp"
    {
        cat <<DECK
* pump bench, $name
.include "$header"
.include "$stdcells"
.include "$netlist"

vsup vdd 0 $deck_vdd

* bias at trim 4, the pump enabled, UP and DN held through kit buffers
$(write_logic en="$deck_vdd" bias_en="$deck_vdd" trim2="$deck_vdd" trim1=0 trim0=0 up=0 upb="$deck_vdd" dn=0 dnb="$deck_vdd")
$bias_instance
$driven_pump
vam vcp filter 0
vfilter filter 0 dc 0.6 ac 1

.control
$temp_line
DECK
        for level in $voltages; do
            tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
            cat <<DECK

* vcp at $level V
alter vfilter dc = $level
alter vup dc = $deck_vdd
alter vupb dc = 0
op
echo "static_up_$tag = \$&i(vam)"
alter vup dc = 0
alter vupb dc = $deck_vdd
alter vdn dc = $deck_vdd
alter vdnb dc = 0
op
echo "static_dn_$tag = \$&i(vam)"
alter vdn dc = 0
alter vdnb dc = $deck_vdd
ac lin 1 1meg 1meg
let own = imag(-i(vam) / v(vcp)) / (2 * pi * 1e6)
echo "c_own_$tag = \$&own"
DECK
        done
        cat <<DECK
.endc
.end
DECK
    } > "$name.cir"
}

# write the start deck: cpbias enabled at bias_on with the pump held off, then the pump enabled
# and the filter released at zero offset, as the logic does at release
write_start_deck() {
    local bias_on=0.1 release stop
    release=$(awk -v b="$bias_on" -v r="$release_us" 'BEGIN { printf "%.4f", (b + r) * 1000 }')
    stop=$(awk -v r="$release" -v n="$start_cycles" -v p="$period" 'BEGIN { printf "%.4f", r + n * p + 0.05 }')
    echo "$bias_on $release $stop" > start.times
    {
        cat <<DECK
* pump bench, start
.include "$header"
.include "$stdcells"
.include "$netlist"

vsup vdd 0 $supply

* bias enable, pump enable and hold through source impedance and kit buffers
DECK
        awk -v p="$period" -v e="$edge" -v dh="$div_high" -v v="$supply" -v b="$bias_on" \
            -v r="$release" -v n="$start_cycles" -v s="$stop" '
            function ramp(t, lo, hi) { return sprintf(" %.4fn %s %.4fn %s", t - e / 2, lo, t + e / 2, hi) }
            BEGIN {
                print "vbias_en bias_en_src 0 pwl(0 0" ramp(b * 1000, 0, v) ")"
                print "ven en_src 0 pwl(0 0" ramp(r, 0, v) ")"
                print "vhold hold_src 0 pwl(0 " v ramp(r, v, 0) ")"

                # Reference and divider edges at zero offset, from two cycles before release.
                ref = "vref_src ref_src 0 pwl(0 0"; div = "vdiv_src div_src 0 pwl(0 0"
                for (k = -1; k <= n; k++) {
                    t = r + 2 + (k - 1) * p
                    ref = ref ramp(t, 0, v) ramp(t + p / 2, v, 0)
                    div = div ramp(t, 0, v) ramp(t + dh, v, 0)
                }
                print ref ")"; print div ")"

                # The step is left free while the bias settles, and held to 10 ps from one
                # cycle before release by the corners of a small pulse train.
                printf "vpace pace 0 pulse(0 1m %.4fn 5p 5p 0 10p)\n", r - p
            }'
        cat <<DECK
rpace pace 0 1meg
rbias_en bias_en_src bias_en_in 50
ren en_src en_in 50
rhold hold_src hold_in 50
rref_src ref_src ref_in 50
rdiv_src div_src div_in 50
xbias_en_buf bias_en bias_en_in vdd 0 sg13g2_buf_2
xen_buf en en_in vdd 0 sg13g2_buf_2
xhold_buf hold hold_in vdd 0 sg13g2_buf_2
xref_buf ref ref_in vdd 0 sg13g2_buf_2
xdiv_buf fdiv div_in vdd 0 sg13g2_buf_2

* trim 4, tied as the logic holds it
vtrim2 trim2 0 $supply
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* detector, bias, pump and filter, the filter held until release
$detector_instance
$bias_instance
$driven_pump
xup_wire up 0 cparasitic c=5f
xupb_wire upb 0 cparasitic c=5f
xdn_wire dn 0 cparasitic c=5f
xdnb_wire dnb 0 cparasitic c=5f
vam vcp filter 0
xfilter vdd 0 filter vtune hold holdref lf
xvaractor vtune 0 cap_cmim w=25.8u l=25.8u

* Start the UP gate at the supply, where the supply's ramp leaves it while the bias is off.
.ic v(xpump.pbias)=$supply

.control
tran 2n ${stop}n
wrdata start.bias v(xpump.pbias)
DECK
        awk -v p="$period" -v r="$release" -v n="$start_cycles" 'BEGIN {
            for (k = 1; k <= n; k++) {
                t = r + 2 + (k - 1) * p
                printf "meas tran q_%d integ i(vam) from=%.4fn to=%.4fn\n", k, t - 2, t - 2 + p
            }
            printf "meas tran pbias_release find v(xpump.pbias) at=%.4fn\n", r
            printf "meas tran pbias_early find v(xpump.pbias) at=%.4fn\n", r - 2000
        }'
        cat <<DECK
.endc
.end
DECK
    } > start.cir
}


# write the trim deck
write_trim_deck() {
    cat > trim.cir <<DECK
* pump bench, trim
.include "$header"
.include "$stdcells"
.include "$netlist"

* supplies and static logic through kit buffers
vsup vdd 0 {vdd}
vsupcc vcc 0 {vcc}
ven en_src 0 $supply
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vup up_src 0 $supply
vupb upb_src 0 0
vdn dn_src 0 0
vdnb dnb_src 0 $supply
ren en_src en_in 50
rtrim2 trim2_src trim2_in 50
rtrim1 trim1_src trim1_in 50
rtrim0 trim0_src trim0_in 50
rup up_src up_in 50
rupb upb_src upb_in 50
rdn dn_src dn_in 50
rdnb dnb_src dnb_in 50
xen_buf en en_in vdd 0 sg13g2_buf_2
xtrim2_buf trim2 trim2_in vdd 0 sg13g2_buf_2
xtrim1_buf trim1 trim1_in vdd 0 sg13g2_buf_2
xtrim0_buf trim0 trim0_in vdd 0 sg13g2_buf_2
xup_buf up up_in vdd 0 sg13g2_buf_2
xupb_buf upb upb_in vdd 0 sg13g2_buf_2
xdn_buf dn dn_in vdd 0 sg13g2_buf_2
xdnb_buf dnb dnb_in vdd 0 sg13g2_buf_2

* bias into the pump, UP held on into vcp at 0.6 V
xbias vdd 0 en trim2 trim1 trim0 ibias holdref cpbias
$pump_instance
vam vcp filter 0
vfilter filter 0 0.6

.control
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
  op
  echo "icp_\$code = \$&i(vam)"
end
.endc
.end
DECK
}

# write the hold deck: cpbias enabled and hold raised together at 0.1 us, as at the start of
# the band search, one filter from 0.35 V and one from 0.85 V
write_hold_deck() {
    cat > hold.cir <<DECK
* pump bench, hold
.include "$header"
.include "$stdcells"
.include "$netlist"

* supplies and logic through kit buffers
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 100n 0 100.05n $supply)
vhold hold_src 0 pwl(0 0 100n 0 100.05n $supply)
ren en_src en_in 50
rhold hold_src hold_in 50
xen_buf en en_in vdd 0 sg13g2_buf_2
xhold_buf hold hold_in vdd 0 sg13g2_buf_2

* bias into the idle pump, its hold level into both filters
xbias vdd 0 en vdd 0 0 ibias holdref cpbias
xpump vdd 0 0 0 0 0 0 ibias vcp_pump cpsw
vpump vcp_pump 0 0.6
xlow vdd 0 vcp_low vtune_low hold holdref lf
xlow_varactor vtune_low 0 cap_cmim w=25.8u l=25.8u
xhigh vdd 0 vcp_high vtune_high hold holdref lf
xhigh_varactor vtune_high 0 cap_cmim w=25.8u l=25.8u
.ic v(vcp_low)=0.35 v(vtune_low)=0.35 v(xlow.c1top)=0.35
.ic v(vcp_high)=0.85 v(vtune_high)=0.85 v(xhigh.c1top)=0.85

.control
tran 1n 2.1u
meas tran hold_low find v(vtune_low) at=2.1u
meas tran hold_high find v(vtune_high) at=2.1u
meas tran hold_level find v(holdref) at=2.1u
.endc
.end
DECK
}

# write the leakage deck: hold low, filter forced at both ends of the window, at 125 C
write_leak_deck() {
    cat > leak.cir <<DECK
* pump bench, filter leakage
.include "$header"
.include "$netlist"

vsup vdd 0 {vdd}
xbias vdd 0 vdd vdd 0 0 ibias holdref cpbias
xpump vdd 0 0 0 0 0 0 ibias vcp_pump cpsw
vpump vcp_pump 0 0.6
xlow vdd 0 vcp_low vtune_low 0 holdref lf
xlow_varactor vtune_low 0 cap_cmim w=25.8u l=25.8u
vlow vcp_low 0 0.35
xhigh vdd 0 vcp_high vtune_high 0 holdref lf
xhigh_varactor vtune_high 0 cap_cmim w=25.8u l=25.8u
vhigh vcp_high 0 0.85

.control
option temp=125
op
echo "leak_low = \$&i(vlow)"
echo "leak_high = \$&i(vhigh)"
.endc
.end
DECK
}

# write an Icp*R deck on one header: Icp at trim code 4 from cpbias into cpsw, UP and then DN
# held on into vcp at 0.6 V, and the filter's zero resistor measured in the same deck with hold
# high and vcp and vtune forced together 50 mV above the hold level
write_icpr_deck() {
    local name=$1 deck_header=$2
    cat > "$name.cir" <<DECK
* pump bench, Icp times R, $name
.include "$deck_header"
.include "$stdcells"
.include "$netlist"

* supplies and static logic through kit buffers
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vup up_src 0 {vdd}
vdn dn_src 0 0
vhold hold_src 0 {vdd}
ren en_src en_in 50
rtrim2 trim2_src trim2_in 50
rtrim1 trim1_src trim1_in 50
rtrim0 trim0_src trim0_in 50
rup up_src up_in 50
rdn dn_src dn_in 50
rhold hold_src hold_in 50
xen_buf en en_in vdd 0 sg13g2_buf_2
xtrim2_buf trim2 trim2_in vdd 0 sg13g2_buf_2
xtrim1_buf trim1 trim1_in vdd 0 sg13g2_buf_2
xtrim0_buf trim0 trim0_in vdd 0 sg13g2_buf_2
xup_buf up up_in vdd 0 sg13g2_buf_2
xdn_buf dn dn_in vdd 0 sg13g2_buf_2
xhold_buf hold hold_in vdd 0 sg13g2_buf_2

* bias into the pump, vcp at 0.6 V
xbias vdd 0 en trim2 trim1 trim0 ibias holdref cpbias
xpump vdd 0 vdd up 0 dn 0 ibias vcp cpsw
vam vcp 0 0.6

* filter held at the hold level, with vcp and vtune forced together so that only the zero
* resistor carries current from vr_vcp
xfilter vdd 0 vr_vcp vr_vtune hold holdref lf
xvaractor vr_vtune 0 cap_cmim w=25.8u l=25.8u
vr_vcp vr_vcp 0 0.65
vr_vtune vr_vtune 0 0.65

.control
op
let r_zero = (v(vr_vcp) - v(xfilter.c1top)) / -i(vr_vcp)
echo "icp_up = \$&i(vam)"
echo "r_zero = \$&r_zero"
alter vup dc = 0
alter vdn dc = \$&v(vdd)
op
echo "icp_dn = \$&i(vam)"
.endc
.end
DECK
}

# run one deck, keep its log and its processor time
run_deck() {
    local name=$1 status=0
    /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.cir" > "$name.log" 2>&1 || status=$?
    echo "$status" > "$name.status"
    [ "$status" = 0 ] && return

    # At 1.14 V and -40 C the operating point of the PFD, cpbias and cpsw converges with the
    # filter's nodes guessed or with them forced, but not always both ways, so a deck whose
    # operating point fails is run once more with them forced. Both runs' time is counted.
    if grep -q 'operating point could not be simulated' "$name.log" && grep -q '^\.nodeset v(filter)' "$name.cir"; then
        mv "$name.log" "$name.guessed.log"
        sed -i 's/^\.nodeset v(filter)/.ic v(filter)/' "$name.cir"
        status=0
        /usr/bin/time -a -f "%U %S" -o "$name.cpu" ngspice -b "$name.cir" > "$name.log" 2>&1 || status=$?
        echo "$status" > "$name.status"
    fi
}

# check a deck: exit status, failed measures and the count of values
check_deck() {
    local name=$1 expected=$2
    local status found
    status=$(cat "$name.status")
    if [ "$status" != 0 ]; then
        log "error: ngspice exited with $status on $name.cir (see $run_dir/$name.log)"
        return 1
    fi
    # An operating point that gmin stepping misses and source stepping finds is sound, so
    # those two warnings alone are let through. The kit's OSDI messages share the log and can
    # start on the same line as a warning.
    if grep -iE 'failed|error' "$name.log" | grep -qvE 'Warning: (Dynamic|True) gmin stepping failed$'; then
        log "error: $name.cir reported a failure:"
        grep -iE 'failed|error' "$name.log" | head -5 >&2
        return 1
    fi
    found=$(grep -cE '^[a-z_0-9]+ += ' "$name.log" || true)
    if [ "$found" -lt "$expected" ]; then
        log "error: $name.cir gave $found of $expected values"
        return 1
    fi
}

# count the values that a pulse deck's measures give
measure_count() {
    grep -c '^meas ' "$1.measures"
}

log "corner $corner, run folder $run_dir"
rm -f ./*.cpu ./*.status
decks=()
write_static_deck static "$supply"
for level in $voltages; do
    tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
    write_pump_deck "offset_$tag" "$netlist" $offset_table "$level"
    decks+=("offset_$tag")
done
if [ -z "$sample" ]; then
    write_static_deck cold_static "$cold_vdd" "$cold_temp"
    write_start_deck
    for level in $voltages; do
        tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
        write_pump_deck "cold_$tag" "$netlist" cold.cycles "$level" "$cold_vdd" "$cold_temp"
        decks+=("cold_$tag")
    done
    decks+=(start)
    for level in $voltages; do
        tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
        write_pump_deck "fault_$tag" "$run_dir/fault/cells.spice" fault.cycles "$level"
        decks+=("fault_$tag")
    done
    write_trim_deck
    write_hold_deck
    write_leak_deck
    decks+=(cold_static trim hold leak)

    # Icp*R at the corner, at tt from the kit, and at the corner's process with the passives
    # of the other end
    write_kit_header icpr_tt.header mos_tt res_typ cap_typ hbt_typ dio_tt 27 1.2 2.5
    write_icpr_deck icpr_tt "$run_dir/icpr_tt.header"
    write_icpr_deck icpr_corner "$header"
    decks+=(icpr_tt icpr_corner)
    crossed=""
    if grep -qE 'res_wcs' "$header"; then
        crossed="res_bcs cap_bcs"
        sed -e 's/res_wcs/res_bcs/; s/cap_wcs/cap_bcs/' "$header" > icpr_crossed.header
    elif grep -qE 'res_bcs' "$header"; then
        crossed="res_wcs cap_wcs"
        sed -e 's/res_bcs/res_wcs/; s/cap_bcs/cap_wcs/' "$header" > icpr_crossed.header
    fi
    if [ -n "$crossed" ]; then
        if ! grep -q "${crossed%% *}" icpr_crossed.header || ! grep -q "${crossed##* }" icpr_crossed.header; then
            log "error: the crossed header does not take $crossed"
            exit 1
        fi
        write_icpr_deck icpr_crossed "$run_dir/icpr_crossed.header"
        decks+=(icpr_crossed)
    fi
fi
decks+=(static)

# run the decks, the long ones first: a sample's four at once, so that the samples, which
# signoff starts ahead of the other benches, leave their places sooner, and a corner's six at a
# time, its three offset and three cold decks first, so that its wall time is about the offset
# deck's
max_running=6
[ -n "$sample" ] && max_running=4
running=0
for name in "${decks[@]}"; do
    if [ "$running" -ge "$max_running" ]; then
        wait -n
        running=$((running - 1))
    fi
    log "running $name"
    run_deck "$name" &
    running=$((running + 1))
done
wait

failed=0
check_deck static 9 || failed=1
for level in $voltages; do
    tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
    check_deck "offset_$tag" "$(measure_count "offset_$tag")" || failed=1
    if [ -z "$sample" ]; then
        check_deck "fault_$tag" "$(measure_count "fault_$tag")" || failed=1
        check_deck "cold_$tag" "$(measure_count "cold_$tag")" || failed=1
    fi
done
if [ -z "$sample" ]; then
    check_deck cold_static 9 || failed=1
    check_deck start $((start_cycles + 2)) || failed=1
    check_deck trim 8 || failed=1
    check_deck hold 3 || failed=1
    check_deck leak 2 || failed=1
    for name in icpr_tt icpr_corner ${crossed:+icpr_crossed}; do
        check_deck "$name" 3 || failed=1
    done
fi
[ "$failed" = 0 ] || exit 1
log "all decks done"

# add up the processor time of the runs
processor_minutes() {
    cat ./*.cpu | awk 'NF == 2 { sum += $1 + $2; n++ } END { if (n == 0) exit 1; printf "%.1f", sum / 60 }'
}

# collect the values of one set of decks with their static currents and capacitance, and the
# switch-closed charges
collect() {
    local set=$1 static=$2
    for level in $voltages; do
        tag=$(awk -v v="$level" 'BEGIN { printf "%03d", v * 100 }')
        grep -hE '^[a-z_0-9]+ += ' "${set}_$tag.log" | awk -v tag="$tag" '{ print tag, $1, $3 }'
        grep -hE "^(static_up|static_dn|c_own)_$tag += " "$static.log" | awk -v tag="$tag" '{ sub("_" tag "$", "", $1); print tag, $1, $3 }'
        if [ -f "fault_$tag.log" ] && [ -z "$sample" ]; then
            grep -hE '^g_[0-9]+ += ' "fault_$tag.log" | awk -v tag="$tag" '{ print tag, "fault_" $1, $3 }'
        fi
    done
}

# judge one set: currents, offset, static phase error and linearity, with its figure prefix
analyse() {
    local values=$1 table=$2 prefix=$3
    awk -v prefix="$prefix" -v charges="${prefix}charge.table" '
    function magnitude(x) { return x < 0 ? -x : x }

    # least-squares line through the points of one side, slope in A and zero crossing in s
    function fit(side, tag,    k, n, sx, sy, sxx, sxy, dx) {
        n = 0; sx = 0; sy = 0; sxx = 0; sxy = 0
        for (k = 1; k <= rows; k++) {
            if (kind[k] != "step" && kind[k] != "slope") continue
            dx = offset[k] * 1e-12
            if (dx * side < 0.05e-9 - 1e-15 || dx * side > 1.2e-9 + 1e-15) continue
            n++; sx += dx; sy += value[tag, "q_" k]; sxx += dx * dx; sxy += dx * value[tag, "q_" k]
        }
        if (n < 3) return 0
        fit_slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
        fit_zero = -((sy - fit_slope * sx) / n) / fit_slope
        return n
    }

    FNR == NR { value[$1, $2] = $3; tags[$1] = 1; next }
    { offset[FNR] = $1; kind[FNR] = $2; rows = FNR }
    END {
        # charge of each cycle into the filter and onto the pump capacitance at vcp
        for (tag in tags) {
            if (value[tag, "c_own"] <= 0) {
                print "pump: error: no pump capacitance at " tag > "/dev/stderr"
                exit 1
            }
            for (k = 1; k <= rows; k++)
                value[tag, "q_" k] += value[tag, "c_own"] * (value[tag, "v_" k] - value[tag, "v_" k - 1])
        }

        # A point is linear within 10 % of Icp times its offset, counted from the charge at
        # zero, plus Icp x 2 ps for the resolution of the run. The two zero rows must agree
        # within the same allowance.
        linear_ok = 1; worst_offset = 0; worst_error = 0; blocked = 0; closed = 0; faults = 0
        worst_slope = 0; worst_match = 0; worst_gap = 0; slopes = 0
        for (tag in tags) {
            up = value[tag, "static_up"]; dn = -value[tag, "static_dn"]
            if (up <= 0 || dn <= 0) { print "pump: error: no pump current at " tag > "/dev/stderr"; exit 1 }
            icp = (up + dn) / 2
            printf "%spump_up_ua_%s = %.2f\n", prefix, tag, up * 1e6
            printf "%spump_dn_ua_%s = %.2f\n", prefix, tag, dn * 1e6
            printf "%spump_mismatch_pct_%s = %.2f\n", prefix, tag, magnitude(up - dn) / icp * 100

            # Idle offsets of the two amplifiers, and how far UP leads DN at the switch gates and
            # at the pump inputs with no offset in the sources. They show which pair moves the
            # static phase error.
            idle = value[tag, "idle_vcp"]
            printf "%spump_hold_offset_mv_%s = %.2f\n", prefix, tag, (value[tag, "idle_hold"] - idle) * 1e3
            printf "%spump_replica_offset_mv_%s = %.2f\n", prefix, tag, (value[tag, "idle_replica"] - idle) * 1e3
            skew = value[tag, "dn_on"] - value[tag, "up_on"]
            printf "%spump_drive_skew_ps_%s = %.2f\n", prefix, tag, skew * 1e12
            skew = value[tag, "dn_in"] - value[tag, "up_in"]
            printf "%spump_input_skew_ps_%s = %.2f\n", prefix, tag, skew * 1e12

            zeros = 0; sum = 0; first = ""
            for (k = 1; k <= rows; k++) if (kind[k] == "zero") {
                q = value[tag, "q_" k]; sum += q; zeros++
                if (first == "") first = q; else if (magnitude(q - first) > icp * 2e-12) linear_ok = 0
                g = magnitude(value[tag, "g_" k]); if (g > blocked) blocked = g
                if ((tag, "fault_g_" k) in value) {
                    g = magnitude(value[tag, "fault_g_" k]); if (g > closed) closed = g; faults++
                }
            }
            q0 = sum / zeros
            if (magnitude(q0) / icp > worst_offset) worst_offset = magnitude(q0) / icp

            # add the late charge of each pulse, from its settle rows
            owner = 0
            for (k = 1; k <= rows; k++) {
                if (kind[k] != "settle") { owner = k; continue }
                value[tag, "q_" owner] += value[tag, "q_" k] - q0
            }
            printf "%s %.3f 0 %.5f\n", tag, icp * 1e6, q0 * 1e15 > charges

            # every point against the line through the zero charge
            n = 1; x[1] = 0; y[1] = q0
            for (k = 1; k <= rows; k++) if (kind[k] == "step" || kind[k] == "slope") {
                dx = offset[k] * 1e-12; q = value[tag, "q_" k]
                if (magnitude(q - q0 - icp * dx) > 0.1 * icp * magnitude(dx) + icp * 2e-12) linear_ok = 0
                printf "%s %.3f %d %.5f\n", tag, icp * 1e6, offset[k], q * 1e15 > charges
                if (kind[k] == "step") { n++; x[n] = dx; y[n] = q }
            }

            # zero crossing of the charge, from the bracketing points of the fine sweep
            for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (x[j] < x[i]) {
                t = x[i]; x[i] = x[j]; x[j] = t; t = y[i]; y[i] = y[j]; y[j] = t
            }
            crossing = ""
            for (i = 1; i < n; i++) if (x[i] < x[i + 1] && (y[i] <= 0) != (y[i + 1] <= 0)) {
                crossing = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]); break
            }
            if (crossing == "") {
                crossing = -q0 / icp
                printf "pump: note: no zero crossing within the sweep at %s, extrapolated\n", tag > "/dev/stderr"
            }
            if (magnitude(crossing) > worst_error) worst_error = magnitude(crossing)

            # The linearity table: the slope of each side over 0.05 to 1.2 ns within 3 % of Icp and
            # of the other side, and the two lines at most 10 ps apart.
            if (fit(1, tag) == 0) continue
            up_slope = fit_slope; up_zero = fit_zero
            if (fit(-1, tag) == 0) {
                print "pump: error: too few DN-first points at " tag > "/dev/stderr"
                exit 1
            }
            dn_slope = fit_slope; dn_zero = fit_zero
            slopes++
            up_error = (up_slope / icp - 1) * 100; dn_error = (dn_slope / icp - 1) * 100
            agreement = magnitude(up_slope - dn_slope) / ((up_slope + dn_slope) / 2) * 100
            gap = magnitude(up_zero - dn_zero) * 1e12
            printf "%spump_slope_up_pct_%s = %.2f\n", prefix, tag, up_error
            printf "%spump_slope_dn_pct_%s = %.2f\n", prefix, tag, dn_error
            printf "%spump_slope_match_pct_%s = %.2f\n", prefix, tag, agreement
            printf "%spump_side_offset_ps_%s = %.2f\n", prefix, tag, gap
            if (magnitude(up_error) > worst_slope) worst_slope = magnitude(up_error)
            if (magnitude(dn_error) > worst_slope) worst_slope = magnitude(dn_error)
            if (agreement > worst_match) worst_match = agreement
            if (gap > worst_gap) worst_gap = gap
            if (magnitude(up_error) > 3 || magnitude(dn_error) > 3 || agreement > 3 || gap > 10) linear_ok = 0
        }
        printf "%spump_offset_ps = %.2f\n", prefix, worst_offset * 1e12
        printf "%sstatic_phase_error_ps = %.2f\n", prefix, worst_error * 1e12
        if (slopes == 0) exit 0
        printf "%spump_slope_error_pct = %.2f\n", prefix, worst_slope
        printf "%spump_slope_match_pct = %.2f\n", prefix, worst_match
        printf "%spump_side_offset_ps = %.2f\n", prefix, worst_gap
        printf "%slfs_blocked_fc = %.3f\n", prefix, blocked * 1e15
        if (prefix != "") exit 0
        printf "pump_linear_ok = %d\n", linear_ok
        if (faults == 0) {
            print "pump: error: no charges with the switch held closed" > "/dev/stderr"
            exit 1
        }
        printf "lfs_closed_fc = %.3f\n", closed * 1e15
    }' "$values" "$table"
}

# pump currents, offset, static phase error, linearity and the charge around the overlap
collect offset static > offset.values
rm -f charge.table cold_charge.table
analyse offset.values $offset_table "" > pump.figures
if [ -n "$sample" ]; then
    log "mismatch sample $sample: the fine rows only"
    grep -E '^(static_phase_error_ps|pump_offset_ps) = ' pump.figures
    log "$(processor_minutes) processor-minutes"
    exit 0
fi
collect cold cold_static > cold.values
analyse cold.values cold.cycles cold_ > cold.figures
if ! grep -q '^pump_linear_ok = ' pump.figures; then
    log "error: no slope rows in the sweep"
    exit 1
fi
if ! grep -q '^cold_pump_side_offset_ps = ' cold.figures; then
    log "error: no slope rows in the cold sweep"
    exit 1
fi

# Time the UP gate's settling from the bias enable, against its level at release, and compare
# the charge of the first cycles after release with the last cycles.
read -r bias_on release stop < start.times
{
    grep -hE '^(q_[0-9]+|pbias_release|pbias_early) += ' start.log | awk '{ print "value", $1, $3 }'
    awk '{ print "wave", $1, $2 }' start.bias
} | awk -v on="$bias_on" -v release="$release" -v n="$start_cycles" '
    function magnitude(x) { return x < 0 ? -x : x }
    $1 == "value" { value[$2] = $3; next }
    { time[++points] = $2; level[points] = $3 }
    END {
        final = value["pbias_release"]
        settled = on * 1e-6
        for (k = 1; k <= points; k++)
            if (time[k] < release * 1e-9 && magnitude(level[k] - final) > 1e-3) settled = time[k]
        if (points < 100 || !("q_" n in value) || !("pbias_early" in value)) {
            print "pump: error: the start run gave too few values" > "/dev/stderr"
            exit 1
        }
        late = 4; sum = 0
        for (k = n - late + 1; k <= n; k++) sum += value["q_" k]
        steady = sum / late
        early = 0
        for (k = 1; k <= late; k++) early += value["q_" k] - steady
        printf "bias_settle_us = %.2f\n", (settled - on * 1e-6) * 1e6
        printf "bias_drift_mv = %.3f\n", (final - value["pbias_early"]) * 1e3
        printf "start_first_fc = %.3f\n", (value["q_1"] - steady) * 1e15
        printf "start_charge_fc = %.3f\n", early * 1e15
        printf "start_steady_fc = %.3f\n", steady * 1e15
    }' > start.figures

# bias trim
grep -hE '^icp_[0-7] += ' trim.log | awk '{ printf "cpbias_icp_ua_%s = %.2f\n", substr($1, 5), $3 * 1e6 }' > trim.figures

# Icp*R against tt, the worst of the corner and its crossed passives
for name in icpr_tt icpr_corner ${crossed:+icpr_crossed}; do
    grep -hE '^(icp_up|icp_dn|r_zero) += ' "$name.log" | awk -v name="$name" '{ print name, $1, $3 }'
done | awk '
    function magnitude(x) { return x < 0 ? -x : x }
    { value[$1, $2] = $3; seen[$1] = 1 }
    END {
        for (name in seen) {
            icp[name] = (magnitude(value[name, "icp_up"]) + magnitude(value[name, "icp_dn"])) / 2
            product[name] = icp[name] * value[name, "r_zero"]
        }
        if (!(product["icpr_tt"] > 0) || !(product["icpr_corner"] > 0)) { print "icpr_missing = 1"; exit }
        printf "cpbias_icp_ua = %.2f\n", icp["icpr_corner"] * 1e6
        printf "lf_r_zero_kohm = %.3f\n", value["icpr_corner", "r_zero"] / 1e3
        printf "icp_r_v = %.4f\n", product["icpr_corner"]
        printf "icp_r_tt_v = %.4f\n", product["icpr_tt"]
        worst = magnitude(product["icpr_corner"] / product["icpr_tt"] - 1) * 100
        printf "icp_r_drift_pct_corner = %.2f\n", worst
        if ("icpr_crossed" in seen) {
            crossed = magnitude(product["icpr_crossed"] / product["icpr_tt"] - 1) * 100
            printf "cpbias_icp_ua_crossed = %.2f\n", icp["icpr_crossed"] * 1e6
            printf "icp_r_drift_pct_crossed = %.2f\n", crossed
            if (crossed > worst) worst = crossed
        }
        printf "icp_r_drift_pct = %.2f\n", worst
    }' > icpr.figures
if grep -q '^icpr_missing' icpr.figures; then
    log "error: an Icp*R deck gave no current or resistance"
    exit 1
fi

# hold and leakage
{
    grep -hE '^hold_(low|high|level) += ' hold.log | awk '{ print $1, $3 }'
    grep -hE '^leak_(low|high) += ' leak.log | awk '{ print $1, $3 }'
} | awk '
    function magnitude(x) { return x < 0 ? -x : x }
    { value[$1] = $2 }
    END {
        worst = magnitude(value["hold_low"] - 0.6)
        if (magnitude(value["hold_high"] - 0.6) > worst) worst = magnitude(value["hold_high"] - 0.6)
        leak = magnitude(value["leak_low"])
        if (magnitude(value["leak_high"]) > leak) leak = magnitude(value["leak_high"])
        printf "hold_ok = %d\n", worst <= 0.005
        printf "hold_error_mv = %.2f\n", worst * 1e3
        printf "cpbias_holdref_v = %.4f\n", value["hold_level"]
        printf "lf_leak_125c_na = %.3f\n", leak * 1e9
    }' > hold.figures

cat pump.figures cold.figures start.figures trim.figures icpr.figures hold.figures
minutes=$(processor_minutes)
log "$minutes processor-minutes"
echo "processor_minutes = $minutes"
