# Trim capacitors outside the generator's size limits

The kit's MIM generator clamps each side to between 2 um and 30 um unless told otherwise, and it draws the clamped capacitor with only a warning, which LVS then reads as a different device. The five-bit trim had a 2 um by 32 um capacitor and needed `lmax 32`. The six-bit trim draws unit MIMs of 1.4 um (series) and 1.6 um (shunt) a side, so the layout script passes `wmin 1 lmin 1` for them. Both DRC decks accept the units, and LVS matches them at their drawn size.
