# Oscillator drift after start-up

In the whole loop on transistors at tt the phase error fell from +75 ps to -125 ps within 0.3 us and then crept back towards -60 ps over the next 0.65 us, although the loop started at the vctrl that the parameter run gives for 3.2 GHz. The ten-cycle runs of the loop bench showed the same drift, with feedback periods up to 27 ps short of 10 ns in the first cycles.

The varactor gates are biased from vvar through 4.5 kOhm each. vvar came from a tap of the bias block's 200 kOhm string through a 12.5 kOhm isolation resistor, about 43 kOhm in all, with no decoupling. When the swing grows at start-up, the tank's common mode moves and the varactors' average charge changes. That charge flows through vvar, so vvar and the frequency settled over hundreds of nanoseconds.

## Fix

vvar now has its own 33 kOhm string in the bias block (6.5 kOhm source resistance at the 8/11 tap) and a 10 pF MIM. It costs 55 uA from the supply. The bias block draws 0.55 mW at tt (benches/bias.sp, with its eleven outputs into receiving diodes) against its 0.4 mW budget, and the extra current is the price of the stiffer vvar.

benches/vvar_settle.sp starts the oscillator from its operating point, as the PLL decks do, at band 16 and vctrl = vmid, and reads vvar, the swing and the frequency over 80 ns.

| Corner | Largest vvar offset from its value at 80 ns | vvar within 1 mV | Swing within 1 % | Frequency within 1 MHz |
|---|---|---|---|---|
| tt | 8.1 mV | 45 ns | 29 ns | 29 ns |
| ss | 15.6 mV | 69 ns | 29 ns | 13 ns |

The frequency is within 1 MHz by 29 ns at tt and by 13 ns at ss, against the aim of about 20 ns. Most of what remains after 20 ns at tt comes from the swing. Its overshoot decays with the tail mirrors' gate nodes, about 10 ns each, and vvar adds under 1 MHz. At ss vvar ends 16 mV below its operating point and is still creeping by about 1 mV per 10 ns at 80 ns, which moves the frequency by about 0.15 MHz per 10 ns. The oscillator benches therefore read the frequency over 10 cycles from 40 ns after the start.
