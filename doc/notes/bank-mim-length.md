# Trim capacitor longer than the generator allows

The largest trim unit's MIM is 2 um by 32 um. The kit's MIM generator clamps its length at 30 um unless told otherwise and draws a shorter capacitor with only a warning, which LVS then reads as a different device. The layout script passes `lmax 32` to the generator for the trim capacitors, and both DRC decks accept the 32 um plate.
