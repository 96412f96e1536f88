# Varactor bias and Kvco at vmid

With a 20 kOhm bias resistor on each varactor gate the frequency drifted for more than 20 ns after start-up. The average varactor charge changes as the swing grows, and it has to flow through that resistor into the 1 pF coupling MIM and vvar. The resistor was cut to 4.5 kOhm, which still loads the tank lightly, and the bench's vvar divider to about 3 kOhm of source resistance. The frequency is now within 1 MHz of its final value about 16 ns after the kick.

The large swing smooths C(V), and the steepest point of the running varactor moved with vvar differently from the small-signal curve. Shares of 0.62, 0.70, 0.75, 0.80, 0.83 and 0.86 of VDD were run at band 16, and 0.82 VDD put Kvco at 125 MHz/V at vmid with vm = 4. The curve stays steeper below vmid than above it, so a band spans about 75 MHz rather than 105 MHz.
