# Feedback edge at the phase detector

The loop bench's settling run used to make fb from a behavioural edge through two kit inverters (inv_1 and inv_2), which rose (20 to 80 %) in about 40 ps. In the PLL, fb comes from the divide-by-8's own output buffer into the detector's flip-flop and the wire, and with buf_1 there it rose in 158, 192 and 138 ps at tt, ss and ff. The detector's flip-flop sees a slow clock edge late, so the loop moves fb earlier until the pump's charge balances again, and the settling run did not see that shift.

The settling run now clocks the divide-by-8 on transistors from a behavioural 800 MHz edge, so fb comes through the cell's own buffer into the same load as in the PLL (the detector, 5 fF of wire and 5 fF for the logic's input). The divide-by-8's own clock-to-fb delay, which the divider bench prints, is taken out of the behavioural delay line.

## Figures

Settling runs at ss on the CI run's parameters at band 23 (`benches/loop_settle.sp` run by hand in a copy of that run's folder), phase error in lock over the last 20 reference cycles:

| fb driver | Static error (ps) | Spread (ps) | Locked by the bench's rule |
|---|---|---|---|
| kit inverters (the old settling run) | -46.7 | 3.4 | yes |
| div8 with buf_1 | -112.7 | 1.4 | no, over 100 ps |
| div8 with buf_4 | -63.5 | 13.3 | yes |

With buf_1 the loop locked with fb 113 ps early, outside the bench's own 100 ps lock rule. The review's spur-deck copy had predicted about -105 ps.

## Fix

The divide-by-8 drives fb with buf_4, whose edge at the detector is close to the reference's (inv_4 in the benches). It costs nothing that matters at 100 MHz. The spread of 13 ps with buf_4 comes from the flat middle of the pump's charge against phase near alignment (doc/notes/pump-static-phase.md), where the loop wanders by 10 to 20 ps before it settles.
