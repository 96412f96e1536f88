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

The loop bench now runs the ten-cycle deck itself up to its first feedback
edge (run first_edge: 90 ns, no reference edge, vctrl held) and starts the
reference source 0.3 ns before that edge. Up to the edge the ten-cycle run is
the same circuit, since the reference and the release of vctrl come less
than a nanosecond before it. Where the ten-cycle run's own first feedback
edge still lands more than 30 ps (a tenth of a period) from the first-edge
run's, it runs once more with the reference moved by the difference. The
first-edge run adds a little under half of a ten-cycle run's CPU at each corner
(410 to 453 s against 937 to 1014 s, README, Loop bench at each corner).
The whole-loop run outside CI still places its reference from the
interpolated edge and prints the start it got (initial_phase_error_ps).

A clocks-block run at the lock vctrl, tried first at tt, read the edge at
85.139 ns, 13 ps from the ten-cycle deck's 85.152 ns, against 85.325 ns
interpolated; the same deck is used so that the tanks' loads are the same.
The start error that the bench reads is counted at the ref node, behind the
reference's two kit inverters, so the 0.3 ns at the source reads about
0.23 ns there, as it did at ss and ff before.
