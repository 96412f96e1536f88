# QVCO tail headroom

The first core used a 24 um switching pair, a 12 um coupling pair and unit mirror diodes of 2 um by 0.5 um. In the oscillator bench at tt the tail drains sat at 78 mV, so both tails ran in triode. The core drew 5.7 mA instead of 7.5 mA and the swing was 0.67 V differential peak.

The pairs needed about 0.86 V of gate drive to carry their current at a 0.94 V common mode. The 2 um diode also ran at a high overdrive, which the tails copied. The pairs were widened to 40 um and 20 um, the diodes to 4 um with tails of 500 um and 250 um, and the PMOS pair from 48 um to 64 um to bring the common mode back to 0.9 V. The core now draws its 3.75 mA with the swing at 1.07 V.
