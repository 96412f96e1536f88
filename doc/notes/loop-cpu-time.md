# Whole loop too slow for a CI corner

The plan budgeted 25 minutes of CPU for the whole loop on transistors (about
500 transistors, 1.5 us). The loop has 690 MOSFETs once the kit flip-flops of
the divider and PFD and the two clkbuf_16 loads are counted.

Timed at tt, the whole loop takes 5.35 s of CPU for each simulated nanosecond
with a 5 ps step. A 6.25 ps step (50 steps a cycle) takes 0.86 of that, and
`.option bypass=1` takes 0.85 of it. KLU, gear integration, looser tolerances
and XSPICE logic in place of the kit flip-flops gave no gain. (A later measurement on the ten-cycle run's first 30 ns found KLU
26 % faster, and the benches now use it: doc/notes/klu-solver.md.) About 45 % of
the time goes into BSIM4 and 17 % into the varactors' expressions. A 10 ps
step ran 100 ns without an abort but read the oscillator 8 MHz low, because
it breaks the 50 steps a cycle that a frequency needs, so it is not used.

The 1.2 us that the loop needs to settle from a 0.5 ns phase error therefore
takes about 100 minutes a corner. The loop bench in CI runs the two runs that
the specification allows in its place: a settling run with behavioural
oscillator and dividers, fitted at that corner to the oscillator bench's
f(vctrl) at the band that the search keeps and to the divider's delay, and
ten reference cycles on transistors alone, started from a settled oscillator
near lock. `make loop-whole CORNER=tt` runs every block on transistors with
`.option bypass=1` and a 5 ps step, outside CI.
