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

## Cause

KLU, as ngspice builds it, pivots by a relative threshold only (pivrel, 1e-3 by
default) and has no absolute pivot tolerance, unlike ngspice's own sparse
solver. At the start of an oscillator run, with the tank nodes held by .ic and
the varactors' steep expressions, a small pivot is taken and the first Newton
step throws a varactor voltage far out, so the step shrinks to nothing.

## Fix

The options are `method=trap klu pivrel=1e-2`: a pivot must now be at least a
hundredth of its column's largest entry. The tune_inner run at ss and the
duty bench's tt sample-1 oscillator run, both of which aborted, then ran on KLU
to the end (56 and 19 s of CPU), and tune_inner read its period within 0.04 ps
of the same deck on the default solver. A run that still aborts on KLU is run
again, whole, on the default solver and threshold by scripts/ngspice.sh, which
keeps the KLU log as bench_klu.log; the bench's log says so beside its CPU
time. KLU breaks .noise, so every deck of the noise bench runs on the default
solver and threshold (bench::sparseSolver in scripts/benchlib.tcl), and the
noise bench reads as before: jitter 0.5322 ps at tt with KLU elsewhere
(`signoff sim signoff/himqo.toml noise --corner tt`), 0.532 ps in the CI run
before.

## In the CI run

In the clean-clone CI run of this tree (README), 28 of its 281 ngspice runs
aborted on KLU and ran again on the default solver, among them every
quadrature sample at ss, at its initial time point. In a try outside CI a
threshold of 1e-1 took two of those ss samples past that point on KLU but
made a tune_inner run at ss, which passes at 1e-2, abort at a later point,
so 1e-2 stays. The solver's rounding moved one clocks-block run's divider
start by an oscillator period at tt, which doubled model_agreement there
(doc/notes/loop-first-edge-slip.md).
