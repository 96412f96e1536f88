#!/bin/sh
# Run a bench folder's deck in ngspice
#
# Usage, in the run folder: sh ngspice.sh NICENESS ?PRIORITY?
# The header asks for KLU at a pivot threshold of 1e-2. A run that aborts on KLU
# runs again, whole, on ngspice's default solver and threshold, and its KLU log
# stays as bench_klu.log (doc/notes/klu-solver.md).
#
# Each ngspice run takes one slot of as many as the machine has cores
# (scripts/slot.sh), in $HIMQO_SLOTS or build/slots, so that no more runs share
# the machine than it has cores. A run of PRIORITY 1 takes the next free slot
# before any other waiting run.
niceness=$1
priority=${2:-0}
here=$(cd "$(dirname "$0")" && pwd)
slots=${HIMQO_SLOTS:-$here/../build/slots}
count=0

# Run the deck in a slot
simulate() {
    sh "$here/slot.sh" "$slots" "$count" "$priority" nice -n "$niceness" ngspice -b bench.sp > bench.log 2>&1
}

# Tell whether the last run used KLU and failed
failedOnKlu() {
    grep -q '^Using KLU' bench.log && { [ "$1" -ne 0 ] || grep -qE '^Error|Timestep too small|simulation\(s\) aborted' bench.log; }
}

# Run the deck as the header asks
simulate
code=$?

# Run it again on the default solver, with the header's options stripped by the
# same procedure that the noise decks use
if failedOnKlu "$code"; then
    mv bench.log bench_klu.log
    echo "source {$here/benchlib.tcl}; bench::sparseSolver header.spice" | tclsh || exit 1
    simulate
    code=$?
fi
exit "$code"
