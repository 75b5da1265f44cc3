# Bench environment
#
# Source with the bench's name in $bench. Under signoff the run folder, corner header and cell
# netlist come from SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. Run by hand, the corner
# comes from the first argument or CORNER, and the schematics in blocks/ are used.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${CORNER:-${1:-tt}}}
run_dir=${SIGNOFF_DIR:-$root/build/bench/$bench/$corner}
mkdir -p "$run_dir"
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# check the kit
if [ ! -f "$stdcells" ]; then
    echo "error: kit cells not found under PDK_ROOT=$PDK_ROOT" >&2
    exit 1
fi

# write the simulator start-up file
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
cat > "$run_dir/.spiceinit" <<INIT
set num_threads=1
osdi '$osdi/psp103.osdi'
osdi '$osdi/psp103_nqs.osdi'
osdi '$osdi/r3_cmc.osdi'
osdi '$osdi/mosvar.osdi'
INIT

# Write a kit header for a process, temperature and supplies
write_kit_header() {
    local file=$1 mos=$2 res=$3 cap=$4 hbt=$5 dio=$6 temp=$7 vdd=$8 vcc=$9
    local models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
    cat > "$file" <<HDR
* $mos $res $cap $hbt $dio, $temp C, vdd $vdd V, vcc $vcc V
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerDIO.lib $dio
.option seed=1 method=trap
.temp $temp
.param vdd=$vdd
.param vcc=$vcc
HDR
}

# write the corner header when run by hand
if [ -n "${SIGNOFF_HEADER:-}" ]; then
    header=$SIGNOFF_HEADER
else
    header=$run_dir/header.spice
    case $corner in
        tt) mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; dio=dio_tt; temp=27; vdd=1.2; vcc=2.5 ;;
        ss) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=125; vdd=1.14; vcc=2.375 ;;
        ff) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=-40; vdd=1.26; vcc=2.625 ;;
        ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; temp=-40; vdd=1.14; vcc=2.375 ;;
        ff_hot_low) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; temp=125; vdd=1.14; vcc=2.375 ;;
        ss_fast_passives) mos=mos_ss; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ss; temp=125; vdd=1.14; vcc=2.375 ;;
        ff_slow_passives) mos=mos_ff; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ff; temp=-40; vdd=1.26; vcc=2.625 ;;
        *) echo "error: unknown corner $corner" >&2; exit 1 ;;
    esac
    write_kit_header "$header" $mos $res $cap $hbt $dio $temp $vdd $vcc
    echo ".include \"$root/models/coil.sp\"" >> "$header"
    # take another temperature when asked, as in make loop CORNER=ss TEMP=-40
    if [ -n "${TEMPERATURE:-}" ]; then
        if ! [[ $TEMPERATURE =~ ^-?[0-9]+([.][0-9]+)?$ ]]; then
            echo "error: temperature '$TEMPERATURE' is not a number" >&2
            exit 1
        fi
        sed -i "s/^\.temp .*/.temp $TEMPERATURE/" "$header"
    fi
fi

# collect the cell netlist when run by hand
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    netlist=$SIGNOFF_NETLIST
else
    netlist=$run_dir/cells.spice
    shopt -s nullglob
    blocks=("$root"/blocks/*.sp)
    shopt -u nullglob
    if [ ${#blocks[@]} -eq 0 ]; then
        echo "error: no blocks in $root/blocks" >&2
        exit 1
    fi
    cat "${blocks[@]}" > "$netlist"
fi

# Time one command's processor use into NAME.cpu in the run folder
timed() {
    local name=$1
    shift
    /usr/bin/time -a -f "%U %S" -o "$run_dir/$name.cpu" "$@"
}

# Print the processor-minutes of every child that the bench has waited for
source "$root/benches/lib/times.sh"
print_processor_minutes() {
    local seconds
    times > "$run_dir/times.txt"
    seconds=$(children_seconds_of "$run_dir/times.txt") || return 1
    awk -v s="$seconds" 'BEGIN { printf "processor_minutes = %.1f\n", s / 60 }'
}
