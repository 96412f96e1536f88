#!/bin/sh
# Run a command in one of a fixed number of slots
#
# Usage: sh slot.sh FOLDER COUNT PRIORITY COMMAND ?ARGUMENT ...?
# Each slot is a file FOLDER/slot.N held with flock while the command runs, so no
# more than COUNT commands that share FOLDER run at once; COUNT 0 takes the
# machine's cores. A run with PRIORITY 1
# leaves a marker while it waits, and runs of priority 0 take no slot while such
# a marker stands, so a freed slot goes to it first. A run that finds no slot
# waits; it never skips its command.
folder=$1
count=$2
priority=$3
shift 3
mkdir -p "$folder"
want="$folder/want.$$"

# Count the cores; signoff sets OMP_NUM_THREADS=1 for its runs, which nproc would take
if [ "$count" = 0 ]; then
    count=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
fi

# Tell whether a live run of priority 1 is waiting, and clear markers of dead ones
priorityWaiting() {
    for marker in "$folder"/want.*; do
        [ -e "$marker" ] || continue
        if kill -0 "${marker##*.}" 2>/dev/null; then
            return 0
        fi
        rm -f "$marker"
    done
    return 1
}

trap 'rm -f "$want"; exit 1' INT TERM
if [ "$priority" = 1 ]; then
    : > "$want"
fi

# Take the first free slot and run the command with it held
while :; do
    if [ "$priority" = 1 ] || ! priorityWaiting; then
        slot=0
        while [ "$slot" -lt "$count" ]; do
            exec 9>>"$folder/slot.$slot"
            if flock -n 9; then
                rm -f "$want"
                trap - INT TERM
                exec "$@"
            fi
            exec 9>&-
            slot=$((slot + 1))
        done
    fi
    sleep 0.2
done
