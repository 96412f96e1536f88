# Pump noise from its bias mirrors

The noise bench puts the pump's share of the jitter at 1.81 ps of 1.83 ps at tt and 2.28 ps of 2.29 ps at ss, against the specification's 1.5 ps for the whole loop and the plan's 0.7 ps for the pump and PFD. At tt the pump's noise current into vctrl with UP on read 2.7e-21 A²/Hz at 1 MHz, and 5.5e-21 A²/Hz with DN on, about a hundred times the channel noise of the output devices alone.

Per device, in a .noise run of the same deck at tt between 100 kHz and 10 MHz, the UP current's noise came from the reference loop (the amplifier's mirror load XMA0C and XMA0D, 43 %, its input pair, 14 %, the reference diode XMPD, 16 %, and RREF), and the DN current's from the replica's one DN unit XMRD (35 %) and the same reference loop. Each of these sets the gate of a 25 uA unit that the output groups copy twelve times at code 3, so the output carries the unit's noise current times twelve, 22 dB of power, while only the groups' own noise is shared among them.

The fix belongs in the pump cell, which this bench does not change: an RC low-pass on vbp and vbn between the reference and replica loops and the output groups, with its pole well below the loop's 2 MHz, would cut that noise across the band, or the reference units could run at a larger share of the output current. The row stays unmet until the cell changes, and the bench reports the figure as it is.
