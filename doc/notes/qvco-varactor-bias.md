# Varactor bias and Kvco at vmid

With a 20 kOhm bias resistor on each varactor gate the frequency drifted for more than 20 ns after start-up. The average varactor charge changes as the swing grows, and it has to flow through that resistor into the 1 pF coupling MIM and vvar. The resistor was cut to 4.5 kOhm, which still loads the tank lightly, and the bench drives vvar through 3 kOhm. The frequency is now within 1 MHz of its final value about 16 ns after the kick.

The large swing smooths C(V), and the steepest point of the running varactor moved with vvar unlike the small-signal curve. Several vvar values were run at band 16, first from a kit resistor divider whose contact resistance pulled vvar about 3 % below its nominal share. A vvar of 0.79 VDD with vm = 4 put Kvco at 123 MHz/V at vmid. The curve stays steeper below vmid than above it, so a band spans about 75 MHz rather than 105 MHz.
