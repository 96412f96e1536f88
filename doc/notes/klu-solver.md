# KLU aborts some oscillator starts

## Failure

With `klu` added to the [spice] options of signoff/himqo.toml, ngspice's KLU
solver took 15 % off a band run of the oscillator bench (27.8 against 32.6 s
of CPU for band 16 at tt, run alone) and 26 % off the first 30 ns of the loop
bench's ten-cycle run (119.0 against 161.5 s), with the same figures (band 16:
3.18266 GHz both, q_lag_deg 90.492 against 90.503). But some runs aborted
within the first femtoseconds: three of the four oscillator runs of the duty
bench at tt (`signoff sim signoff/himqo.toml duty --corner tt --samples 2`) and
the tune_inner run of the loop bench at ss, each with "Timestep too small" at
1.9 to 7.5 fs on a core varactor's inner node, after "out of range for cosh"
in a trim varactor's expression.

The options became `method=trap klu pivrel=1e-2`, and a run that still aborted
on KLU ran again, whole, on the default solver. In the sign-off run of the tree
before this note's last section, 48 of its 279 ngspice runs did so. 37 aborted
at their initial time point: every oscillator, search, loop-parameter, trim
and quadrature run at ss, the bias runs and band 20 of the search at tt, with
a source branch (vtail_short, vtq5, vc) or a varactor's inner node named as
the trouble. Those attempts cost a few seconds each. The tuning bench's
Q-lagging sweep aborted at every corner at 60.6 to 62.3 ns, on a band bit's
edge, after about a tenth of its 593.5 ns, and two duty oscillator runs at tt
and four trim runs at ss aborted within the first femtoseconds.

## Cause

KLU, as ngspice builds it, pivots by a relative threshold only (pivrel, 1e-3 by
default) and has no absolute pivot tolerance, unlike ngspice's own sparse
solver, a limit also reported upstream
(https://github.com/DrTimothyAldenDavis/SuiteSparse/issues/301). The failures are Newton iterations that do not
converge, not a bad operating point: the operating point of the ss search run
of band 23 agrees with the default solver's to 1e-7 V at every node, with KLU
at 1e-2. At its first time point that run fails in ngspice's 10 iterations
(itl4) and still in 100, but passes with 1000, and it passes at the threshold
1e-3, 3e-3, 5e-4 and 1e-4 and fails at 1e-2, 1e-1 and 0.5. The trouble node
that ngspice names moves with each option between source branches, the bias
cell and the inner node of a core varactor's charge expression, which ngspice
builds from the kit's cap_var_lvt as an auxiliary branch whose values are
charges of order 1e-14. Removing the .ic or the start kick of that run
changes nothing.

The threshold 1e-3 took all ten initial-point failures of the loop and blocks
benches past their start, but at ss it converges badly all the way, not only
at the start. Counted with `rusage all` on copies of the same runs:

| Run at ss | Default solver | KLU at 1e-3 |
|---|---|---|
| search, band 22 | 26036 iterations, 0 rejected points, 35.8 s | 108179 iterations, 695 rejected, 98.6 s |
| quadrature sample 2 | 87305 iterations, 0 rejected, 269 s | 465153 iterations, 2217 rejected, 1041 s |
| clocks block, parameters_1_low | 57954 iterations, 201 s | 58405 iterations, 139 s |
| oscillator, tune | 134272 iterations, 160 s | 171480 iterations, 319 rejected, 167 s |
| Q-lagging sweep | 321457 iterations, 423 s | 360118 iterations, 65 rejected, 388 s |

At tt the sweep took 466 s on the default solver and 421 s on KLU at 1e-3.
An iteration on KLU costs a fifth to a third less than on the default
solver, so KLU wins only where it converges about as well, and at ss it does
not. The figures
moved by rounding (the quadrature sample's untrimmed error 1.3197 against
1.3215°, the sweep's overlap at tt 64.6638 against 64.6723 MHz). ngspice
offers no other option for KLU, and the circuit is not changed to suit a
solver, so KLU at ss is not mended.

## Fix

Every transient and AC run starts on KLU at 1e-2. A run that aborts on it
runs again, whole, on the default solver (scripts/ngspice.sh), its KLU log
kept as bench_klu.log and named in the bench's log beside its CPU time; at ss
that is most oscillator, loop-parameter, trim and quadrature runs, whose
aborted attempt costs seconds. The tuning bench's sweeps run on the default
solver from the start, since on KLU they aborted a tenth of the way in at
every corner. KLU breaks .noise, so every deck of the noise bench runs on the
default solver and threshold (bench::sparseSolver in scripts/benchlib.tcl),
its transients too, and reads as it did before KLU.
