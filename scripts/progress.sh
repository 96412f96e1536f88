#!/bin/sh
# Run a command with its benches' progress lines on this console
#
# Usage: sh scripts/progress.sh COMMAND ?ARGUMENT ...?
# signoff keeps each bench's output in its log until the run ends. The bench
# scripts also append each line to the file named by $HIMQO_CONSOLE
# (scripts/console.tcl), which is shown here as it grows.
mkdir -p build
progress=$(pwd)/build/progress.log
: > "$progress"
tail -n +1 -f "$progress" &
tailer=$!

HIMQO_CONSOLE=$progress "$@"
status=$?

# Let the last lines through before the reader stops
sleep 1
kill "$tailer" 2>/dev/null
wait "$tailer" 2>/dev/null
exit "$status"
