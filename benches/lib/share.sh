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
fi

# Print the folder of a shared run: its name, then the files that it simulates
shared_folder() {
    local name=$1 key
    shift
    if [ -z "${NAHIR_SHARED:-}" ]; then
        echo "$run_dir/$name"
        return
    fi

    # The netlist's comment lines name the bench, so they are left out of the key
    key=$(grep -hv '^\*' "$@" | sha256sum | cut -c1-16)
    echo "$NAHIR_SHARED/$name-$corner-$key"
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
