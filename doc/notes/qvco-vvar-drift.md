# Oscillator drift after start-up

In the whole loop on transistors at tt the phase error fell from +75 ps to
-125 ps within 0.3 us and then crept back towards -60 ps over the next
0.65 us, although the loop started at the vctrl that the parameter run gives
for 3.2 GHz. The ten-cycle runs of the loop bench show the same drift: the
feedback period is up to 27 ps short of 10 ns in the first cycles.

The varactor gates are biased from vvar through 4.5 kohm each, and vvar comes
from the bias block's 200 kohm divider through a 12.5 kohm isolation resistor.
When the swing grows at start-up the average charge on the varactors changes,
and it has to flow through that source, so vvar and the oscillator's frequency
settle over hundreds of nanoseconds. The oscillator bench drove vvar from
about 3 kohm and settled within 16 ns. The loop follows the drift, which
shows as a slow tail in the phase error.

It is not fixed. A low-impedance vvar (a follower, or a smaller divider with a
MIM decoupling capacitor) would remove the tail. The same fix belongs with
the vvar that tracks the varactor's curve over corners (qvco-kvco-corners.md).
