# Runs shared between the benches of one sign-off run
#
# Source after env.sh. The model bench and the loop bench's comparison both need the model's
# block runs at their corner, and those include the PFD bench. Under signoff the first bench to
# ask makes a run in a folder beside the benches' own, which every sign-off run empties, and the
# others take the same files, so no sign-off run reads another's results. Run by hand, a bench
# makes its own.

# Find the shared folders once, in the bench that signoff started. SIGNOFF_PROCESS is set by
# signoff alone, never by the benches for the runs that they start themselves.
if [ -z "${NAHIR_SHARED:-}" ] && [ -n "${SIGNOFF_PROCESS:-}" ]; then
    NAHIR_SHARED=$(cd "$SIGNOFF_DIR/../../.." && pwd)/shared
    export NAHIR_SHARED

    # A fault's rerun works in a copy of the project, and signoff writes its results under
    # faults/NAME/run in the folder of the sign-off run that planted it. That run emptied its
    # folder when it started, so the shared runs found there are its own.
    case $NAHIR_SHARED in
        */faults/*/run/shared)
            NAHIR_ENCLOSING_SHARED=${NAHIR_SHARED%/faults/*/run/shared}/shared
            export NAHIR_ENCLOSING_SHARED ;;
    esac
fi

# Print a file's lines that a simulation reads, with the project's own includes in place
# The kit's files are named by their path alone, and its standard cells, which signoff copies
# into the netlists of some benches and not of others, are left out, because the kit is never
# patched. Blank lines are left out too, since the cells that a netlist holds besides the run's
# leave some behind.
key_lines() {
    awk -v kit="${PDK_ROOT:-/opt/pdk}" '
        /^\*/ || /^[ \t]*$/ { next }
        tolower($1) == ".subckt" && $2 ~ /^sg13g2_/ { kit_cell = 1 }
        kit_cell { if (tolower($1) == ".ends") kit_cell = 0; next }
        tolower($1) == ".include" {
            path = $2
            gsub(/"/, "", path)
            if (index(path, kit) != 1) {
                while ((getline line < path) > 0)
                    if (line !~ /^\*/) print line
                close(path)
                next
            }
        }
        { print }' "$@"
}

# Print the key of a run: its files and every bench script
run_key() {
    {
        key_lines "$@"
        (cd "$root" && find benches -type f \( -name '*.sh' -o -name '*.py' -o -name '*.sv' -o -name '*.sp' \) \
            -not -path '*/__pycache__/*' | LC_ALL=C sort | xargs cat)
    } | sha256sum | cut -c1-16
}

# Print the named subcircuits and every subcircuit that they instantiate, from netlists. The
# lines outside any subcircuit come along, because they reach every cell.
cell_netlist() {
    local cells=$1 file
    shift
    local first=() second=()
    for file in "$@"; do
        first+=(pass=1 "$file")
        second+=(pass=2 "$file")
    done
    awk -v roots="$cells" '
        function use(text,   words, count, i) {
            sub(/ [;$] .*/, "", text)
            count = split(text, words)
            if (count == 0) return
            if (tolower(words[1]) == ".subckt") { current = words[2]; return }
            if (tolower(words[1]) == ".ends") { current = ""; return }
            if (current == "" || words[1] !~ /^[xX]/) return
            for (i = count; i > 1 && words[i] ~ /=/; i--) ;
            uses[current] = uses[current] " " words[i]
        }
        function close_set(   count, i, j, used, more) {
            count = split(roots, queue)
            for (i = 1; i <= count; i++) keep[queue[i]] = 1
            for (i = 1; i <= count; i++) {
                more = split(uses[queue[i]], used)
                for (j = 1; j <= more; j++)
                    if (!(used[j] in keep)) { keep[used[j]] = 1; queue[++count] = used[j] }
            }
            closed = 1
        }
        pass == 1 && /^\+/ { logical = logical " " substr($0, 2); next }
        pass == 1 { use(logical); logical = $0; next }
        !closed { use(logical); close_set() }
        tolower($1) == ".subckt" { inside = 1; name = $2 }
        !inside || (name in keep) { print }
        tolower($1) == ".ends" { inside = 0 }' "${first[@]}" "${second[@]}"
}

# Print the folder of a shared run: its name, then the files that it simulates
shared_folder() {
    local name=$1 key
    shift
    if [ -z "${NAHIR_SHARED:-}" ]; then
        echo "$run_dir/$name"
        return
    fi
    key=$(run_key "$@")
    echo "$NAHIR_SHARED/$name-$corner-$key"
}

# Print a finished run of the same name in the sign-off run that holds this fault's rerun
enclosing_run() {
    local found
    [ -n "${NAHIR_ENCLOSING_SHARED:-}" ] || return 1
    found=$NAHIR_ENCLOSING_SHARED/$(basename "$1")
    [ -f "$found/done" ] || return 1
    echo "$found"
}

# Make a shared run once: the folder, then the command that fills it. The first caller runs
# the command while it holds the folder's lock; a later caller waits for the lock and finds the
# run done. A failed run leaves no mark, so the next caller makes it again.
shared_run() {
    local folder=$1 lock status=0
    shift
    mkdir -p "$(dirname "$folder")"
    exec {lock}>"$folder.lock"
    flock "$lock"
    if [ ! -f "$folder/done" ]; then
        rm -rf "$folder"
        mkdir -p "$folder"
        "$@" || status=$?
        [ "$status" = 0 ] && touch "$folder/done"
    fi
    flock -u "$lock"
    exec {lock}>&-
    return "$status"
}
