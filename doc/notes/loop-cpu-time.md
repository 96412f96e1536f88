# Whole loop too slow for a CI corner

The plan budgeted 25 minutes of CPU for the whole loop on transistors (about
500 transistors, 1.5 us). The first closed loop has 690 MOSFETs once the kit
flip-flops of the divider and PFD and the two clkbuf_16 loads are counted, and
ngspice took 202 s for its first 40 ns at tt with the 6.25 ps step (50 a
cycle). That is about 5 s of CPU for each simulated nanosecond, so the 1.2 us
that the loop needs to settle from a 0.5 ns phase error takes about 100
minutes a corner. The time goes into loading the BSIM4 devices (about 70 % of
it), not into the matrix solution, so neither KLU nor the bypass option helped.

The loop bench in CI therefore runs the two runs that the specification allows
in place of the whole loop when it takes over 30 minutes a corner: a settling
run with behavioural oscillator and dividers, fitted at that corner to the
measured Kvco, vctrl capacitance and frequency, and ten reference cycles on
transistors alone, started in lock, which show the divide count and the sign
of the correction. `make loop-whole` runs every block on transistors from the
preset at tt, outside CI, and its result is recorded in the README.
