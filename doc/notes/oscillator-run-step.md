# Oscillator runs and their time step

The oscillator bench's band runs (the search, the kept band's points and the loop's f(vctrl) fit) took 3 ps steps, and the blocks bench took about 10 minutes a corner on its own and 20 minutes in CI. A run's time is set by its largest step: one 44 ns point of band 16 at tt on the extracted bank took 85, 67 and 42 s of CPU at 2, 3 and 5 ps.

The trapezoidal rule turns an LC oscillation at f into one at atan(pi f h)/(pi h), so it reads the oscillator slow by about (2 pi f h)^2/12. The three runs read 3.18856, 3.18800 and 3.18625 GHz, and their differences match that law within 2 %, which also shows that the steps stay at their largest value. The tuning sweep already ran at 6 ps and read 0.12 % (3.9 MHz) slow.

The band runs now take 6 ps steps, as the sweep does, and both decks map each reading back through f = tan(pi f_read h)/(pi h). Band 16 read 3.1889 GHz at 6 ps after the mapping, within 0.1 MHz of the value that the 2, 3 and 5 ps runs extrapolate to. The blocks bench then took 5.2 minutes at tt alone.

The capacitance on vctrl, read from three 25 mV ramps in the same deck, does not follow the step as simply. At tt on band 17 it read 0.953, 0.969, 0.942 and 0.896 pF at 2, 3, 4 and 6 ps. The first three scatter by about 2 %, and 6 ps falls 6 % below them, so the capacitance run keeps 4 ps steps.

The clocks-block, ten-cycle and quadrature runs went from 4 to 5 ps, the step of the whole-loop run. One quadrature sample at tt read 5.431° untrimmed at 4 ps, 5.523° at 5 ps and 5.554° at 6 ps, and took 328 s of CPU at 5 ps against 306 s at 6 ps, because the output buffers' edges set most of those steps. The trim bench keeps 3 ps.

Until the band runs' readings were mapped back, the clocks block locked about 29 mV below the fit's lock vctrl at tt. That is outside its first two runs, so the bench ran them again, which cost 2 minutes.
