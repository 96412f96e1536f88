# Trim unit size

A bare minimum varactor (w = 1 um, l = 0.18 um) on each tank node, switched from depletion to accumulation by its trim bit, moved the I/Q phase by 2.2 degrees a code at tt. The step must be at most 0.5 degree. A smaller varactor is below the kit's minimum, and a minimum MIM is larger still.

Each unit now sits behind a series MIM, and the node between them is held at vdd through 100 kOhm, so a set bit moves the varactor only from depletion to zero bias. Four minimum varactors behind a 4 um2 MIM give 0.44 degree for the first code at band 15 and vmid, and 5.0 degrees over 15 codes. A version with a single varactor gave 0.1 degree a code with the node at vdd and 1.1 degrees with the node at vss.

The first bias resistors were res_xhigh_po. Ten of them doubled the CPU time of the oscillator bench, because that model's body resistance is a voltage-dependent expression, so res_high_po is used instead.
