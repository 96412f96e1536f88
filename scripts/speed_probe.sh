#!/bin/bash
# Time the speed probe: the loop bench's search run of band 17 at tt, three times alone
#
# Usage: bash scripts/speed_probe.sh ?RUN_FOLDER?
# The run folder defaults to the last sign-off's. Its .save lines are taken out,
# so that the probe times the same deck as before the benches saved fewer vectors.
# Run it on an idle machine; a ledger is compared with another only after scaling
# each by its probe.
source=${1:-build/signoff/himqo/spec/loop/tt/search/band17}
if [ ! -f "$source/bench.sp" ]; then
    echo "speed_probe: no run folder $source; run the loop bench at tt first" >&2
    exit 1
fi
probe=$(mktemp -d)
trap 'rm -rf "$probe"' EXIT
cp "$source"/bench.sp "$source"/header.spice "$source"/cells.spice "$probe"/
[ -f "$source/.spiceinit" ] && cp "$source/.spiceinit" "$probe"/
sed -i '/^\.save /d' "$probe/bench.sp"

# Run it three times, one after another
times=""
for run in 1 2 3; do
    seconds=$(cd "$probe" && { TIMEFORMAT='%3U %3S'; time ngspice -b bench.sp > bench.log 2>&1; } 2>&1 | awk '{print $1 + $2}')
    if ! grep -q '^point 0:' "$probe/bench.log"; then
        echo "speed_probe: run $run printed no frequency, see the deck in $source" >&2
        exit 1
    fi
    echo "speed_probe: run $run used $seconds s of CPU"
    times="$times $seconds"
done
echo "$times" | tr ' ' '\n' | sed '/^$/d' | sort -n | sed -n 2p | awk '{print "speed_probe: median " $1 " s of CPU"}'
