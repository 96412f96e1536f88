# Slow nodes of the oscillator

The tail mirrors' gates sit behind the oscillator core's filters, 530 kOhm into the tail's own gate capacitance, whose pole near 200 kHz gives a kick on a gate a decay of about 0.8 us. A charge kick's phase step is then spread over microseconds, far beyond the 91 ns kicked run, so it cannot be read as a step. In the bench's kicked run at tt each 10 fC kick put about 4 mV on the switching tail's gate, and the two kicks' 7.9 mV had only fallen to 6.5 mV by the end of the run, 14 ns later.

The bench therefore reads every slow node (vctrl, vvar through a varactor gate, and each tail gate) as a frequency sensitivity. It integrates the node's step against the unkicked run from the group's first kick, and fits the phase as K times that integral, with K in rad/s per volt. The noise of a slow node then enters as a frequency noise, K^2 S_v / (2 pi)^2, with S_v from .noise at that node, so the filters' own shaping is kept.

vctrl checks the method: at tt the kicks read 106 MHz/V against 134 MHz/V from the band's three frequency points, 20 % low, and the kick's decay through the 1 kOhm drive gave 0.88 pF on vctrl, as the blocks bench's ramps read. The jitter uses the band's Kvco, and prints the kicks' figure beside it.
