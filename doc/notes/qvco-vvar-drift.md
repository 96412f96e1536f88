# Oscillator drift after start-up

In the whole loop on transistors at tt the phase error fell from +75 ps to -125 ps within 0.3 us and then crept back towards -60 ps over the next 0.65 us, although the loop started at the vctrl that the parameter run gives for 3.2 GHz. vvar then came from a 33 kOhm string with 10 pF, and it settled over hundreds of nanoseconds.

## Cause

When the oscillator starts, the tank's common mode dips by about 45 mV and recovers over about 30 ns, and the average charge of each varactor changes as the swing grows. Both pull charge through the 4.5 kOhm gate resistors from vvar. With 10 pF on vvar that charge moved vvar by 10 to 24 mV, and the string's source resistance then took hundreds of nanoseconds to restore it. Note that the value at 80 ns, which the old bench took as final, was still 2 mV short of vvar's operating point at tt and 16 mV short at ss.

## Fix

vvar now carries 40 pF (four 10 pF MIMs) on a 36.6 kOhm string (8.1 kOhm source resistance at the tap). The same charge moves vvar by 4 mV at tt. The string draws 49 uA, and the bias block draws 0.54 mW at tt (`tclsh scripts/runbench.tcl bias tt`), against 0.55 mW before. The time constant is 0.32 us. In a bench-only copy of benches/bias.sp at tt, vvar was 13 mV from its final value 1.3 us after enable, when the band search starts, and 0.3 mV after 2.1 us. That moves the frequency by under 2 MHz in the first, coarse search steps and by a negligible amount in the last ones.

benches/vvar_settle.sp starts the oscillator from its operating point, as the PLL decks do, at band 16 and vctrl = vmid, and runs 160 ns. vvar is compared with its operating point, to which it returns exactly because the varactor gates draw no DC current. The frequency is compared with the last 10 cycles of the run.

| Corner | vvar bias | Largest vvar offset | vvar offset at 20 ns | at 160 ns | Swing within 1 % | Frequency error at 20 ns | Frequency within 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 10 pF, 33 kOhm (before) | 10.1 mV | 7.3 mV | 0.9 mV | 29 ns | -2.2 MHz | 27 ns |
| tt | 40 pF, 36.6 kOhm | 4.0 mV | 3.8 mV | 1.9 mV | 27 ns | -2.3 MHz | 30 ns |
| ss | 10 pF, 33 kOhm (before) | 23.9 mV | 23.9 mV | 8.7 mV | 39 ns | +0.8 MHz | 50 ns |
| ss | 40 pF, 36.6 kOhm | 8.9 mV | 8.6 mV | 6.9 mV | 22 ns | -0.16 MHz | 14 ns |
| ff | 10 pF, 33 kOhm (before) | 20.4 mV | 19.9 mV | 4.8 mV | 17 ns | -3.7 MHz | 71 ns |
| ff | 40 pF, 36.6 kOhm | 6.8 mV | 5.8 mV | 4.7 mV | 16 ns | -4.0 MHz | 35 ns |
| tt | 40 pF, 36.6 kOhm, coupling gate resistors (final) | 4.1 mV | 3.9 mV | 2.0 mV | 25 ns | -1.9 MHz | 28 ns |
| ss | the same (final) | 9.0 mV | 8.7 mV | 7.0 mV | 20 ns | -0.09 MHz | 14 ns |
| ff | the same (final) | 6.7 mV | 5.8 mV | 4.6 mV | 22 ns | -2.2 MHz | 28 ns |

The rows come from `tclsh scripts/runbench.tcl vvar_settle tt` (and ss, ff). The rows marked before ran the same deck on the previous cells, with 0.5 um fingers and vvar at 8/11 of VDD, and the rows marked final hold the 280 Ohm coupling gate resistors as well (qvco-leading-mode.md). At band 16 the oscillator runs at 3.20 GHz at tt, 3.09 GHz at ss and 3.31 GHz at ff.

## What is not met

With the final cells the frequency is within 1 MHz by 14 ns at ss but only by 28 ns at tt and ff, against the aim of 20 ns. At tt and ff the error comes from the core, not from vvar. Bench-only runs of 300 ns with the 0.25 um varactor and a 2/3 tap (not kept) show this. With an ideal 1 nF on vvar the frequency was 2.4 MHz low at 20 ns and within 1 MHz only after 30 to 40 ns, and its error followed the tank's common mode (about 0.35 MHz per mV) as the tail mirrors' gate nodes settled. With 10 pF on vvar it read -1.2 MHz at 20 ns, because the larger dip of vvar then offset part of the core's error, but vvar was still about 1 mV short after 295 ns. vvar itself is within 4 mV at tt, 9 mV at ss and 6 mV at ff at 20 ns and recovers slowly, by about 1 mV per 100 ns at ss. That moves the frequency by under 1 MHz over a microsecond, which the loop follows. A buffered vvar would remove that tail but would not shorten the settling at tt.

The oscillator benches read the frequency over 10 cycles from 40 ns.
