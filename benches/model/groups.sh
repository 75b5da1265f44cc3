# Runs and groups of runs of the model bench

# Source after env.sh and share.sh, with corner, max_jobs and fail set.

# run decks at most max_jobs at a time, and check that each reached its end
run_decks() {
    local name
    for name in "$@"; do
        rm -f "$name.log"
    done
    for name in "$@"; do
        while [ "$(jobs -rp | wc -l)" -ge $max_jobs ]; do
            wait -n || true
        done
        ( timed "$name" ngspice -b "$name.cir" > "$name.log" 2>&1; echo "model $corner: $name finished" >&2 ) &
    done
    wait
    for name in "$@"; do
        check_deck "$name" || return 1
    done
}

check_deck() {
    local name=$1
    if ! grep -q '^@ done' "$name.log" 2>/dev/null; then
        echo "error: simulation $name failed, see $run_dir/$name.log" >&2
        return 1
    fi
    if grep -qE 'failed!|^Error' "$name.log"; then
        echo "error: a measure or command failed in $run_dir/$name.log:" >&2
        grep -E 'failed!|^Error' "$name.log" | head -5 >&2
        return 1
    fi
}

# Groups of runs
# Under signoff each group of runs is kept in a shared folder keyed by the corner's header, the
# subcircuits that its decks simulate and the benches' scripts, so a bench whose netlist differs
# only in other cells takes the group's runs done. A fault's rerun takes them from the sign-off
# run that planted it as well, and makes every group whose cells the fault touches.
declare -A group_folders
made_groups=()

# take a group's runs into the run folder, or return 1 when they must be made
take_group() {
    local name=$1 folder source
    shift
    made_groups+=("$name")
    [ -n "${NAHIR_SHARED:-}" ] || return 1
    folder=$(shared_folder "model_$name" "$@")
    group_folders[$name]=$folder
    if [ -f "$folder/done" ]; then
        source=$folder
    else
        source=$(enclosing_run "$folder") || return 1
    fi
    (cd "$source" && find . -mindepth 1 -maxdepth 1 ! -name done ! -name '*.cpu' -exec cp -a {} "$run_dir/" \;) \
        || fail "the $name runs in $source could not be copied"
    unset 'made_groups[-1]'
    say "$name: runs taken from $source"
}

# keep the files of a group made here in its shared folder
store_group() {
    local name=$1 folder partial
    shift
    [ -n "${NAHIR_SHARED:-}" ] || return 0
    folder=${group_folders[$name]}
    [ -f "$folder/done" ] && return 0
    partial=$(mktemp -d "$folder.partial.XXXXXX")
    cp -a "$@" "$partial/" || fail "the $name runs could not be kept in $partial"
    touch "$partial/done"
    mv -T "$partial" "$folder" 2>/dev/null || rm -rf "$partial"
}

group_made() {
    local name
    for name in "${made_groups[@]}"; do
        [ "$name" = "$1" ] && return 0
    done
    return 1
}
