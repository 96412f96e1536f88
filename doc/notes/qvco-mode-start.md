# QVCO start in a chosen mode

A kick of the I tank alone, by .ic on ip and in, leaves a current in the I coil and nothing in the Q tank. That state excites the mode with Q lagging and the mode with Q leading by the same amount, whatever the size or sign of the kick, and kicking both tanks by .ic gives the same result. At some varactor biases the two modes then shared the tanks for more than 20 ns, with I and Q near antiphase and their swings unequal, so no frequency or phase could be read.

The bench now adds a charge to the Q tank through 10 fF from a vdd step 20 ps after the .ic releases the I coil. The coil current and the charge are a quarter period apart, which starts one mode only. With kickdir = 1 the oscillator starts with Q lagging and is in quadrature within 3 ns. With kickdir = -1 it starts with Q leading.
