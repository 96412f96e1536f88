# The ten-cycle run's first edge slips by an oscillator period

## Failure

In the clean-clone CI run with KLU (README), model_agreement at tt read
16.86 %, against 8.29 % in the CI run before on the default solver and
8.30 % in a run of the loop bench at tt on the default solver just before
that (`signoff sim signoff/himqo.toml loop --corner tt`), which the figures
below compare with. The settling part was unchanged (5.49 %); the ten-cycle
run started from a phase error of 46.6 ps instead of 140.3 ps (76.8 ps from
the lock phase instead of 170.5 ps), and its error at the eleventh fb edge
was -22.5 ps against -9.1 ps. At ss and ff the figures stayed within 0.1 %
of the CI run before.

## Cause

The loop bench places the reference edge of the ten-cycle run from the first
feedback edge that it predicts by interpolating between two clocks-block
runs (benches/loop_parameters.sp) at the fitted lock vctrl -25 and +25 mV.
In each run the divider leaves reset on whichever oscillator edge follows
the release at 80 ns, and the oscillator's phase there moves by about half a
cycle across the 50 mV. So either run's first edge can slip by a whole
period of 313 ps. At tt the -25 mV run read 85.1928 ns on KLU and 85.1924 ns
on the default solver, but the +25 mV run read 85.6371 against 85.3245 ns:
the solver's rounding moved its release across an oscillator edge. The
interpolated edge moved by 93 ps, and the ten-cycle run, whose own divider
left reset as before, started 93 ps nearer lock. model_agreement is a share
of the first error, so the same few picoseconds of difference in the tail
doubled the figure. At ss and ff the two runs' edges differ by -178 and
-171 ps, at tt before by +132 ps, which a slip of one period also explains.

## Fix

The ten-cycle run now finds its own first feedback edge and places its
reference from it (benches/loop.sp, control block). It stops at the reset,
then on fb low, then on fb's first rise past VDD/2, measures that edge, and
alters the reference source and the release of vctrl's hold, then resumes.
A source's edge cannot be put back in time, so the reference starts 0.3 ns
before the next fb edge, one fb period later, and vctrl is released 0.5 ns
before that, as before; the oscillator runs 10 ns longer with vctrl held.

The first try left the first fb edge unanswered: the detector held DN for
the 9.8 ns up to the first reference edge, and when the hold released vctrl
0.5 ns before that edge, DN was still on and vctrl fell from 0.893 to
0.690 V within a nanosecond. At tt the ten cycles started -7.1 MHz off and
model_agreement read 25.32 % against the ten cycles. So the run now answers
the first fb edge at once with one early reference pulse, 10 ps after it finds
the edge, by altering the reference source, and alters it again 6 ns later for
the reference proper. The detector's short DN pulse falls under the hold, and
the bench leaves that early edge out of the phase errors. A second source in
series with the reference source, tried first for the early pulse, left the
circuit the same but tripled the run's Newton iterations on KLU (58071
against 19772 over its first 20 ns at ff), and the ten-cycle run took 2490 s
of CPU at ff in a CI run against about 1530 s for the first-edge and
ten-cycle runs before.

At tt the run read against the tree before (first-edge run and ten-cycle
run, same cells, the clean-clone CI run's other runs replayed): first edge
85.152 ns both, ten-cycle part of model_agreement 5.71 % both, first error
from lock 250.21 against 250.46 ps, tail share 0.215 both, start offset
-1.077 against -1.088 MHz, power 33.609 mW both. At ss, the tree before run
with `signoff sim signoff/himqo.toml loop --corner ss` against the
clean-clone CI run of 8781a69: first edge 85.648 ns both, ten-cycle part of
model_agreement 8.75 against 8.77 %, first error from lock 256.68 against
256.44 ps, start offset -0.179 against -0.199 MHz, every other loop figure
the same to the printed digit (README, Loop bench at each corner). The separate first-edge run
(410 to 580 s of CPU a corner) and the ten-cycle rerun on a missed edge are
gone. The whole-loop run outside CI still places its reference from the
edge interpolated between its clocks-block runs, which it runs on past the
reset, and prints the start it got (initial_phase_error_ps).
