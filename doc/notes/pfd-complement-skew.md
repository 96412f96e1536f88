# PFD true and complement alignment

## What failed

Each output pair comes from a split of the flip-flop output. A pass gate gives one phase and an inversion gives the other, with a cross-coupled pair between the two middle nodes. Three versions of this split missed the alignment that the pump's steering switches need:

- With the cross-coupled pair at minimum length (0.42/0.15), the skew between up and upb jumped by up to 18 ps for a 0.35 um change in one driver, and at 0.6 um wide the pair held its state and the outputs stopped switching.
- With the pass gate driven straight from the kit flip-flop's Q, Q rose in about 800 ps at ff (1.89 V, -40 C), because Q had to pull the middle node against the cross-coupled pair through the pass gate.
- With only the middle pair, the output drivers set the skew through their PMOS to NMOS strength ratio, which moves over the corners. The skew then ranged from -20 ps to +17 ps over tt, ss and ff.

## Cause

A minimum-length cross-coupled pair is as strong as the devices that drive it, so the split behaves as a latch. The kit flip-flop's Q output is too weak to drive a pass gate. The rising edge of one phase and the falling edge of the other come from opposite device types in the drivers.

## Fix

Q now drives a buffer inverter first, and the pass gate and the inversion are fed from that buffer. The middle pair is 0.84/0.3, and a second cross-coupled pair of about half the driver width sits across each output pair (up/upb and dn/dnb), which holds the crossing together at every corner. The driver widths were then set in the PFD testbench with the pump as the load. The skew between true and complement is now within 3.1 ps at tt, 8.1 ps at ss and 7.8 ps at ff.
