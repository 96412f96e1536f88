# Kvco at the slow corner

Kvco at vmid is 123 MHz/V at tt and 114 MHz/V at ff with vvar at 0.79 VDD, but at ss (1.71 V, 105 C) the frequency barely moves around vmid. Taken from 50 mV either side of VDD/2 at band 15, Kvco was -8 MHz/V at ss, and the whole band spans only 39 MHz from 0.45 V to 1.35 V. This misses the 100 to 150 MHz/V that the loop needs at every corner, and it is not fixed.

The kit shifts the varactor's C(V) by +0.112 V at ss and by -0.112 V at ff, while a fixed share of VDD moves vvar - vmid the other way at ss (0.50 V against 0.52 V at tt). At ss the running varactor sits on the flat top of its curve. Splitting each varactor into two halves biased 0.15 V above and below vvar (a bench-only trial with ideal offsets) gave 81 MHz/V at tt and 0.4 MHz/V at ss, so a wider curve alone does not reach it.

A 0.25 pF coupling MIM with vm = 12 (a bench-only trial) gave 126 MHz/V at ss but 75 MHz/V at tt and 28 MHz/V at ff. It moves the peak of Kvco rather than widening it.

Two fixes remain to be tried. The first is a vvar that tracks the varactor, for example one made by the bias block from a replica varactor or with a process-dependent offset, so that vvar - vmid is about 0.11 V larger at ss and smaller at ff. The second is a varactor split into several parts whose gates are biased over a wider spread than 0.3 V, so that the sum has a flat slope over about 0.5 V, with more area to bring Kvco back to 125 MHz/V.

The loop bench's parameter run, with vvar at 13/16 of VDD from the bias block, read -11.5 MHz/V at ss (band 22) and 79 MHz/V at ff (band 11) around vmid, against 141 MHz/V at tt (band 16). So ff misses the 100 MHz/V floor as well, on the other side of the same curve shift.
