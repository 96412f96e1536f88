# Q-leading mode in the band sweep

benches/osc_sweep.sp with mode = -1 starts the oscillator towards the Q-leading mode (kickdir = -1) and checks the I/Q order at every point (wrong_mode_points). The Q-leading mode does not hold at every corner.

| Corner | Q-leading points of 64 | What happened |
|---|---|---|
| ss, 1.71 V, 105 C | 64 | Q led at every point, 110 to 125 MHz below the Q-lagging mode |
| tt, 1.8 V, 27 C | 35 | Q led through the whole low pass and bands 31 to 29 of the high pass, then fell into the Q-lagging mode at band 28 |
| ss, 1.71 V, -40 C | 41 | Q led through the whole low pass and bands 31 to 23 of the high pass, then fell into the Q-lagging mode |
| ff, 1.89 V, -40 C | 0 | the start towards Q leading settled in the Q-lagging mode before the first reading at 33 ns |

So at tt, ff and ss at -40 C the Q-leading mode is at best weakly stable, and a band step or the start itself moves the oscillator into the Q-lagging mode, which the loop is designed for. The frequencies that such a sweep prints after the change belong to the Q-lagging mode, and its overlap figure mixes the two modes. A reader of the sweep must therefore take the Q-leading coverage only from runs with wrong_mode_points = 0.

The cause is not established. A QVCO keeps the mode whose loop phase its tank and coupling favour, and the varactor branch's series resistance, now lower with the 0.5 um fingers, is one of the phase terms. The sequencer's swap still covers a start in the Q-leading mode, but a change of q_lags in lock is loss of lock, so the mode's stability needs a bench of its own (a start in each mode at each corner, held for several hundred ns with band and vctrl steps).
