# Band switches with no readable noise at ff

At ff, -40 °C and band 11 the oscillator's .noise at the bias points printed nan for the channel noise of four band switches, x34 and x95 of each tank's extracted bank, 192 um wide and fully on. The kit's model gives such a switch a negative thermal noise, whose square root ngspice prints as nan, and the bench's first run at ff stopped on it.

The total output density that ngspice prints stays a number, and the devices' flicker components are all numbers, so the model now reads those two, lists each unreadable component in the bench's log and leaves it out. The total then carries the switches' negative part, which lowers the oscillator's white noise by at most those four channels' share.
