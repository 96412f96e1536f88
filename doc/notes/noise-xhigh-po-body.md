# Silent res_xhigh_po bodies in .noise

## Failure

The pump's bias filters (cells/pump.sp) put a 4.8 Mohm res_xhigh_po in series with each output group's gate. The noise bench then read a pump noise at tt in which neither resistor appeared: a per-device .noise listing of the pump deck, integrated from 10 kHz to 2 MHz, named only the two heads of each res_xhigh_po (rend1 and rend2, a few hundred ohm each), never its body. A hand estimate of the body's own thermal noise, 4kTR through the filter's pole and the groups' 2.4 mS, was larger than the rest of the UP current's noise.

## Cause

The kit writes the body of res_xhigh_po as a resistor whose value is an expression of its own terminal voltages (its voltage coefficient and the substrate term). ngspice turns such a resistor into a behavioural source, and a behavioural source has no noise. res_high_po, whose body is a plain model resistor, is noisy, so the filter's R1 and the pump's RREF were counted. The oscillator's tail filters (XRf1 and XRf2 in cells/vco_core.sp, 530 kohm each) are res_xhigh_po too, so the bias figure of every earlier noise run lacked their noise as well.

## Fix

The noise bench gives every res_xhigh_po in a .noise deck's cells a noisy resistor of the body's value, written from the kit's own sheet-resistance and width terms at the corner with its temperature coefficients, in parallel with a noiseless twin of the negative value (noise::resistorNoise in scripts/noise.tcl). The pair adds the body's 4kT/R and no conductance, so the bias points do not move. The transient decks (the kicked and unkicked runs, the band points and the PFD run) are left as they are, because ngspice's devices are silent in transient anyway.

With the pair in place, the filter resistor was 57 % of the UP current's noise power between 10 kHz and 2 MHz at tt and 14 % of the DN's at 2.4 Mohm. Its share falls as 1/(R C²), so the resistors went to 4.8 Mohm.

## Effect on the figures

The same bench on the same cells, before and after the pair (noise bench, model estimate; `make noise CORNER=C` runs before the CI run in the README):

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_bias_ps, body silent | 0.122 | 0.083 | 0.242 |
| jitter_bias_ps, body noisy | 0.247 | 0.193 | 0.424 |
| free-running phase noise at 1 MHz, body silent (dBc/Hz) | -112.9 | -115.5 | -108.1 |
| free-running phase noise at 1 MHz, body noisy (dBc/Hz) | -106.9 | -110.3 | -102.9 |

The tail filters' 530 kohm bodies now set most of the free-running phase noise at 1 MHz. The filter still lowers the tail noise there against no filter at all: the tail_noise deck, which added the body's noise by hand, read 0.39 nA/√Hz against 1.27 nA/√Hz unfiltered at tt (doc/notes/qvco-tail-filter.md). Inside the loop's 2 MHz bandwidth the loop takes most of it out, so the jitter stays within its row.
