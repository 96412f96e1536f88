# Kicked oscillator read against an unkicked run

The first kicked run of the noise bench read each kick's phase step against the oscillator's own phase before the first kick, extrapolated as a straight line. The fit returned steps of -4 to -12 mrad for every tank and tail kick, whatever the kick's phase, and a negative step for the vctrl kicks, whose sign is fixed by Kvco. The phase of I in that run (tt, band 17) showed why: from 20 to 60 ns it bent like a parabola, by about 100 mrad over 20 ns after 40 ns, against steps of a few mrad. The frequency was still rising by about 1 MHz over 20 ns after the amplitude had settled, and a linear reference with an exponential drift term could not follow it.

The bench now runs the same deck twice from the same start, once with the kicks and once without, two ngspice side by side. The steps are read from the difference of the two runs' edge times, where the start-up drift cancels exactly. The unkicked run also gives the bias points of the cycle for .noise and the QVCO's supply current.

Two runs cost twice the CPU of one, so the kicks were cut from 40 to 24 (8 on the tank, 4 on each tail's common node, 2 on each slow node) and their spacing from 2.5 to 2.2 ns, which keeps each run near 91 ns at 1.5625 ps steps, about 265 s of CPU at tt.

Read against the unkicked run, a tank kick moves I at once and Q follows over a few ns, so the bench takes the common phase, the mean of I's and Q's. The fast kicks are fitted before the first slow kick, each with a step and one shared relaxation, and read about 1.8 mrad at most for 10 fC at tt. The slow kicks come last, because a step on a tail mirror's gate lasts for microseconds and moves the I/Q phase far more than a tank kick.
