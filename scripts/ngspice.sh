#!/bin/sh
# Run a bench folder's deck in ngspice

# KLU, the solver that the header asks for, has no absolute pivot tolerance, and
# at the default pivot threshold some oscillator starts aborted on it within the
# first femtoseconds (doc/notes/klu-solver.md). A run that still fails on KLU is
# run again, whole, on ngspice's default solver and threshold; its KLU log stays
# as bench_klu.log. Usage, in the run folder: sh ngspice.sh NICENESS
niceness=$1
here=$(cd "$(dirname "$0")" && pwd)

# Run the deck as the header asks
nice -n "$niceness" ngspice -b bench.sp > bench.log 2>&1
code=$?

# Run it again on the default solver if it failed on KLU, with the header's
# options stripped by the same procedure that the noise decks use
if grep -q '^Using KLU' bench.log && { [ "$code" -ne 0 ] || grep -qE '^Error|Timestep too small|simulation\(s\) aborted' bench.log; }; then
    mv bench.log bench_klu.log
    echo "source {$here/benchlib.tcl}; bench::sparseSolver header.spice" | tclsh || exit 1
    nice -n "$niceness" ngspice -b bench.sp > bench.log 2>&1
    code=$?
fi
exit "$code"
