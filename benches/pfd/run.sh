#!/usr/bin/env bash
# PFD bench

set -euo pipefail
bench=pfd
source "$(dirname "${BASH_SOURCE[0]}")/../lib/env.sh"
cd "$run_dir"

# Under signoff the model's block runs run this bench too, at the same corner and on the same
# cell, so the first of the two in a sign-off run makes the figures and the other prints them
source "$root/benches/lib/share.sh"
if [ -n "${NAHIR_SHARED:-}" ] && [ -z "${PFD_SHARED_RUN:-}" ]; then
    cell_netlist pfd "$netlist" > pfd_cell.spice
    grep -qi '^\.subckt pfd ' pfd_cell.spice || { echo "pfd: error: no pfd cell in $netlist" >&2; exit 1; }
    folder=$(shared_folder pfd "$header" pfd_cell.spice)
    echo "pfd: bench run in $folder" >&2
    shared_run "$folder" env PFD_SHARED_RUN=1 SIGNOFF_DIR="$folder" SIGNOFF_HEADER="$header" \
        SIGNOFF_NETLIST="$netlist" bash "$root/benches/pfd/run.sh" "$@" > /dev/null \
        || { echo "pfd: error: the bench run failed, see $folder" >&2; exit 1; }
    [ -s "$folder/pfd.figures" ] || { echo "pfd: error: no figures in $folder" >&2; exit 1; }
    grep -v '^processor_minutes = ' "$folder/pfd.figures"
    print_processor_minutes
    exit 0
fi

period=6.6667
edge=0.1
div_high=1
t_first=4

log() { echo "pfd: $*" >&2; }

# Cycle tables. Columns: offset of div against ref (ns, positive delays div so UP is long),
# rise of late_clear after ref (ns or -), expected late at 6 ns into the cycle (0, 1, s to
# record only, - for none), and a tag for the figures.
cat > linear.cycles <<'TABLE'
0 - - lead
0 - - lead
-2 - - coarse
-1.5 - - coarse
-1 - - coarse
-0.5 - - coarse
-0.25 - - coarse
-0.05 - - fine
-0.04 - - fine
-0.03 - - fine
-0.02 - - fine
-0.01 - - fine
0 - - zero
0.01 - - fine
0.02 - - fine
0.03 - - fine
0.04 - - fine
0.05 - - fine
0.25 - - coarse
0.5 - - coarse
1 - - coarse
1.5 - - coarse
2 - - coarse
0 - - lead
TABLE

# The coarse sweep steps div by 250 ps from 1 to 3 ns, each long row followed by a clear. A
# second deck then steps by 50 ps between the last coarse row that left late clear and the first
# that set it.
sweep_rows() {
    awk -v first="$1" -v last="$2" -v step="$3" 'BEGIN {
        for (offset = first; offset <= last + step / 2; offset += step) {
            printf "%.2f - s sweep\n", offset
            print "0 0.3 - lead"
        }
    }'
}
sweep_rows 1 3 0.25 > sweep.cycles

# The coincidence rows drive late_clear as the logic does, 0.3 ns after a div edge and for one
# cycle, once inside a long UP pulse and once spanning a whole long DN pulse.
cat - sweep.cycles > late.cycles <<'TABLE'
0 - - lead
0 0.3 - lead
0 - 0 clear
3 - 1 set
0 0.3 - lead
0 - 0 clear
0 - - lead
-3 - 1 reset
0 0.3 - lead
0 - 0 clear
3 3.3 - lead
0 - 1 priority
0 0.3 - lead
0 - 0 clear
0 - - lead
-3 -2.7 1 priority
0 0.3 - lead
0 - 0 clear
TABLE

# The hot crossing needs only the overlap and the sweep.
cat > overlap.cycles <<'TABLE'
0 - - lead
0 - - lead
0 - - zero
0 - - lead
TABLE
cat - sweep.cycles > hot_late.cycles <<'TABLE'
0 - - lead
0 0.3 - lead
TABLE

# write one deck from a cycle table under a corner header
write_deck() {
    local name=$1 table=$2 steps=$3 deck_header=$4
    local cycles stop
    cycles=$(wc -l < "$table")
    stop=$(awk -v n="$cycles" -v p="$period" -v t0="$t_first" 'BEGIN { printf "%.4f", t0 + n * p }')

    awk -v p="$period" -v t0="$t_first" -v e="$edge" -v dh="$div_high" '
        function ramp(t, lo, hi) { return sprintf(" %.4fn %s %.4fn %s", t - e / 2, lo, t + e / 2, hi) }
        { ref_t[NR] = t0 + (NR - 1) * p; offset[NR] = $1; clear[NR] = $2 }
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
            line = "vclear_src clear_src 0 pwl(0 0"
            for (k = 1; k <= NR; k++) {
                if (clear[k] == "-") continue
                t = ref_t[k] + clear[k]
                line = line ramp(t, 0, "{vdd}") ramp(t + p, "{vdd}", 0)
            }
            print line ")"
        }' "$table" > "$name.sources"

    awk -v p="$period" -v t0="$t_first" -v half="'vdd/2'" '
        {
            k = NR; t = t0 + (k - 1) * p
            if ($3 != "-")
                printf ".meas tran late_%d find v(late) at=%.4fn\n", k, t + 6
            if ($4 == "lead") next

            # time every edge from the ref edge of its row
            from = sprintf("%.4fn", t + ($1 < 0 ? $1 : 0) - 0.3)
            trig = "trig v(ref) val=" half " rise=1 td=" from
            printf ".meas tran off_%d %s targ v(div) val=%s rise=1 td=%s\n", k, trig, half, from
            n = split("up dn" ($4 == "zero" ? " upb dnb" : ""), nodes, " ")
            for (i = 1; i <= n; i++) {
                printf ".meas tran %sr_%d %s targ v(%s) val=%s rise=1 td=%s\n", nodes[i], k, trig, nodes[i], half, from
                printf ".meas tran %sf_%d %s targ v(%s) val=%s fall=1 td=%s\n", nodes[i], k, trig, nodes[i], half, from
            }
        }' "$table" > "$name.measures"

    cat > "$name.cir" <<DECK
* pfd bench, $name
.include "$deck_header"
.include "$stdcells"
.include "$netlist"

* supplies
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* clocks and clear through source impedance and kit buffers
.include "$run_dir/$name.sources"
rref_src ref_src ref_in 50
rdiv_src div_src div_in 50
rclear_src clear_src clear_in 50
xref_buf ref ref_in vdd 0 sg13g2_buf_2
xdiv_buf div div_in vdd 0 sg13g2_buf_2
xclear_buf late_clear clear_in vdd 0 sg13g2_buf_2

* block
xpfd vdd_pfd 0 ref div up upb dn dnb late late_clear pfd

* pump inputs
xup_load up_in up vdd 0 sg13g2_inv_1
xupb_load upb_in upb vdd 0 sg13g2_inv_1
xdn_load dn_in dn vdd 0 sg13g2_inv_1
xdnb_load dnb_in dnb vdd 0 sg13g2_inv_1
xup_wire up 0 cparasitic c=5f
xupb_wire upb 0 cparasitic c=5f
xdn_wire dn 0 cparasitic c=5f
xdnb_wire dnb 0 cparasitic c=5f

* synchroniser flop on late, clocked from its own buffer to keep both pfd inputs alike
xsync_buf sync_clock div_in vdd 0 sg13g2_buf_2
xsync sync_q sync_qb sync_clock late vdd vdd 0 sg13g2_dfrbp_1
xlate_wire late 0 cparasitic c=5f

.tran 10p ${stop}n 0 $(awk -v p="$period" -v s="$steps" 'BEGIN { printf "%.2fp", p / s * 1000 }')
.include "$run_dir/$name.measures"
.meas tran vdd_level find v(vdd_pfd) at=1n
DECK
}

# run one deck and keep its log
run_deck() {
    local name=$1
    if ngspice -b "$name.cir" > "$name.log" 2>&1; then
        echo 0 > "$name.status"
    else
        echo $? > "$name.status"
    fi
}

log "corner $corner, run folder $run_dir"

# Copy the corner header for the hot crossing. It keeps the corner's process and takes fast
# passives, 125 C and 1.14 V, where the RC part of the timer is shortest against the reset.
hot_header=$run_dir/hot_header.spice
sed -e 's/\(cornerRES\.lib\) res_[a-z]*/\1 res_bcs/' \
    -e 's/\(cornerCAP\.lib\) cap_[a-z]*/\1 cap_bcs/' \
    -e 's/^\.temp .*/.temp 125/' \
    -e 's/^\.param vdd=.*/.param vdd=1.14/' "$header" > "$hot_header"
for pattern in 'cornerRES\.lib res_bcs' 'cornerCAP\.lib cap_bcs' '^\.temp 125$' '^\.param vdd=1\.14$'; do
    if [ "$(grep -c "$pattern" "$hot_header")" != 1 ]; then
        log "error: the hot crossing's header has no single line matching '$pattern'"
        exit 1
    fi
done

# Resolve the linearity rows with 500 steps a cycle, because the 5 ps check needs edges placed
# to about 1 ps. The late rows only need their logic levels and the default 200 steps.
write_deck linear linear.cycles 500 "$header"
write_deck late late.cycles 200 "$header"
write_deck hot_linear overlap.cycles 500 "$hot_header"
write_deck hot_late hot_late.cycles 200 "$hot_header"

# Power is averaged over the fine rows, which stand for the locked loop.
fine_first=$(awk '$4 == "fine" { print NR; exit }' linear.cycles)
fine_count=$(awk '$4 == "fine" || $4 == "zero" { n++ } END { print n }' linear.cycles)
awk -v p="$period" -v t0="$t_first" -v k="$fine_first" -v n="$fine_count" 'BEGIN {
    from = t0 + (k - 1) * p - p / 2
    printf ".meas tran supply_current avg i(vpfd) from=%.4fn to=%.4fn\n", from, from + n * p
}' >> linear.measures

# check one run and keep its values
check_deck() {
    local name=$1 status expected found
    status=$(cat "$name.status")
    if [ "$status" != 0 ]; then
        log "error: ngspice exited with $status on $name.cir (see $run_dir/$name.log)"
        return 1
    fi
    if grep -q 'failed!' "$name.log"; then
        log "error: a measure failed in $name.cir:"
        grep 'failed!' "$name.log" | head -5 >&2
        return 1
    fi
    expected=$(grep -c '^\.meas' "$name.measures")
    expected=$((expected + 1))
    found=$(grep -cE '^[a-z_0-9]+ += ' "$name.log" || true)
    if [ "$found" -lt "$expected" ]; then
        log "error: $name.cir gave $found of $expected measures"
        return 1
    fi
    grep -hE '^[a-z_0-9]+ += ' "$name.log" | awk '{ print $1, $3 }' > "$name.values"
}

# run decks two at a time and check them all
run_decks() {
    local name failed=0 running=0
    for name in "$@"; do
        log "running $name.cir"
        run_deck "$name" &
        running=$((running + 1))
        if [ "$running" -ge 2 ]; then
            wait
            running=0
        fi
    done
    wait
    for name in "$@"; do
        check_deck "$name" || failed=1
    done
    return $failed
}

# List the sweep rows of a late deck as offset, pulse width and state of late (1 set, 0 clear,
# -1 in between).
sweep_states() {
    awk '
        FNR == NR { value[$1] = $2; next }
        $4 == "sweep" {
            k = FNR
            level = value["late_" k] / value["vdd_level"]
            state = level > 0.9 ? 1 : (level < 0.1 ? 0 : -1)
            printf "%s %.6e %d\n", $1, value["upf_" k] - value["upr_" k], state
        }' "$1" "$2"
}

# Write the fine table between the last clear and the first set coarse row.
fine_table() {
    local bracket low high
    bracket=$(sweep_states "$1" "$2" | awk '
        $3 == 0 && !set { low = $1; clear_seen = 1 }
        $3 == 1 && !set { high = $1; set = 1 }
        END { if (clear_seen && set) print low, high }')
    if [ -z "$bracket" ]; then
        log "error: the coarse sweep in $2 has no clear row below a set row"
        return 1
    fi
    read -r low high <<< "$bracket"
    {
        echo "0 - - lead"
        echo "0 0.3 - lead"
        sweep_rows "$(awk -v x="$low" 'BEGIN { print x + 0.05 }')" "$(awk -v x="$high" 'BEGIN { print x - 0.05 }')" 0.05
    } > "$3"
}

run_decks linear late hot_linear hot_late || exit 1
fine_table late.values late.cycles late_fine.cycles || exit 1
fine_table hot_late.values hot_late.cycles hot_late_fine.cycles || exit 1
write_deck late_fine late_fine.cycles 200 "$header"
write_deck hot_late_fine hot_late_fine.cycles 200 "$hot_header"
run_decks late_fine hot_late_fine || exit 1
log "all decks done"

# linearity, overlap, skew and power
linear_figures() {
    awk '
        function magnitude(x) { return x < 0 ? -x : x }
        BEGIN { linear_ok = 1; worst_fine = 0; worst_coarse = 0 }
        FNR == NR { value[$1] = $2; next }
        $4 == "lead" { next }
        {
            k = FNR; tag = $4
            offset = value["off_" k]
            width_up = value["upf_" k] - value["upr_" k]
            width_dn = value["dnf_" k] - value["dnr_" k]
            error = magnitude(width_up - width_dn - offset)
            if (tag == "coarse") {
                if (error > 0.02 * magnitude(offset)) linear_ok = 0
                if (error / magnitude(offset) > worst_coarse) worst_coarse = error / magnitude(offset)
            } else {
                if (error > 5e-12) linear_ok = 0
                if (error > worst_fine) worst_fine = error
            }
        }
        $4 == "zero" {
            rise_last = value["upr_" k] > value["dnr_" k] ? value["upr_" k] : value["dnr_" k]
            fall_first = value["upf_" k] < value["dnf_" k] ? value["upf_" k] : value["dnf_" k]
            overlap = fall_first - rise_last
            skew = value["upr_" k] - (value["dnr_" k] - offset)
            split_most = 0
            pairs = "upr upbf upf upbr dnr dnbf dnf dnbr"
            n = split(pairs, names, " ")
            for (i = 1; i < n; i += 2) {
                gap = magnitude(value[names[i] "_" k] - value[names[i + 1] "_" k])
                if (gap > split_most) split_most = gap
            }
            zero_seen = 1
        }
        END {
            if (!zero_seen) { print "pfd: error: no zero-offset row" > "/dev/stderr"; exit 1 }
            power = -value["supply_current"] * value["vdd_level"]
            printf "pfd_reset_ps = %.1f\n", overlap * 1e12
            printf "pfd_updn_skew_ps = %.2f\n", skew * 1e12
            printf "pfd_complement_skew_ps = %.2f\n", split_most * 1e12
            printf "pfd_linear_ok = %d\n", linear_ok
            printf "pfd_linear_fine_error_ps = %.2f\n", worst_fine * 1e12
            printf "pfd_linear_coarse_error_pct = %.3f\n", worst_coarse * 100
            printf "pfd_power_uw = %.1f\n", power * 1e6
        }' "$1" "$2"
}

# late sequence
flag_figures() {
    awk '
        FNR == NR { value[$1] = $2; next }
        $3 == "0" || $3 == "1" {
            k = FNR; tag = $4
            level = value["late_" k] / value["vdd_level"]
            state = level > 0.9 ? 1 : (level < 0.1 ? 0 : -1)
            if (state != $3) ok[tag] = 0
            else if (!(tag in ok)) ok[tag] = 1
        }
        END {
            printf "late_set_ok = %d\n", ok["set"]
            printf "late_clear_ok = %d\n", ok["clear"]
            printf "late_priority_ok = %d\n", ok["priority"]
            printf "late_reset_ok = %d\n", ok["set"] && ok["clear"] && ok["reset"] && ok["priority"]
        }' "$1" "$2"
}

# Bracket the threshold from both sweeps. It lies between the widest pulse that left late clear
# and the narrowest that set it, and late must stay set for every wider pulse.
threshold_figures() {
    { sweep_states "$1" "$2"; sweep_states "$3" "$4"; } | sort -g -k 2 | awk '
        BEGIN { threshold = ""; clear_width = ""; monotonic = 1 }
        {
            if ($3 == 0 && threshold == "") clear_width = $2
            if ($3 == 1 && threshold == "") threshold = $2
            if ($3 != 1 && threshold != "") monotonic = 0
            if ($3 == -1) monotonic = 0
        }
        END {
            if (threshold == "" || clear_width == "" || !monotonic) {
                print "pfd: error: the threshold sweep did not set late cleanly" > "/dev/stderr"
                exit 1
            }
            printf "late_threshold_ns = %.3f\n", threshold * 1e9
            printf "late_clear_width_ns = %.3f\n", clear_width * 1e9
        }'
}

# Compare the threshold with the widest legitimate pulse, the MASH's 0.95 ns of phase plus the
# reset overlap. The margin is taken from the widest pulse that left late clear.
margin_figures() {
    awk '
        { value[$1] = $3 }
        END {
            if (!("pfd_reset_ps" in value) || !("late_clear_width_ns" in value)) {
                print "pfd: error: no reset overlap or late threshold to compare" > "/dev/stderr"
                exit 1
            }
            widest = 0.95 + value["pfd_reset_ps"] / 1000
            printf "widest_pulse_ns = %.3f\n", widest
            printf "late_margin_ns = %.3f\n", value["late_clear_width_ns"] - widest
        }' "$@"
}

# figures at the corner
linear_figures linear.values linear.cycles > linear.figures || exit 1
flag_figures late.values late.cycles > late.figures || exit 1
threshold_figures late.values late.cycles late_fine.values late_fine.cycles >> late.figures || exit 1
margin_figures linear.figures late.figures > margin.figures || exit 1

# figures at the hot crossing
linear_figures hot_linear.values overlap.cycles | grep '^pfd_reset_ps ' > hot_linear.figures || exit 1
threshold_figures hot_late.values hot_late.cycles hot_late_fine.values hot_late_fine.cycles > hot_late.figures || exit 1
margin_figures hot_linear.figures hot_late.figures > hot_margin.figures || exit 1
cat hot_linear.figures hot_late.figures hot_margin.figures | sed 's/^pfd_//; s/^/hot_/' > hot.figures

cat linear.figures late.figures margin.figures hot.figures | tee pfd.figures
print_processor_minutes
