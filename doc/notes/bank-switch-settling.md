# Bank switching time

A band sweep that stepped the code every 6.5 ns read several bands tens of MHz off. Band 8 read 3.053 GHz, above band 9 at 3.035 GHz, and band 15 at the high control voltage read 3.577 GHz, the frequency of band 31. Each bit's switch nodes were biased only through its 52 kOhm resistors to the band line. When a bit was cleared, its switch turned on only after those nodes had fallen from vdd, a time constant of tens of ns for bit 4. When a bit was set, the switch nodes sat near 0 V, so the tank swing pulled them below ground and the switch kept conducting until the resistors had charged them.

Three changes in the bank fix most of it.

| Change | Effect |
|---|---|
| An NMOS pull-down (w = 1 um) on each switch node, gated with the switch | A cleared bit's capacitor is in within a few ns |
| Bias resistors of bits 2, 3 and 4 cut to 26, 13 and 6.5 kOhm | A set bit releases its capacitor faster. With every bit set the tank's Q falls by about 3 % (11.9 to 11.5 without the varactor branch, benches/tank_q.sp at band 31) |
| The resistors hang on a local inverter of each bit, and the gate drivers of bits 3 and 4 are wider | The band line sees only gate loads |

The local inverter matters. With the resistors on the band line, the pull-downs held the line low through the resistors against the kit inverter that drives it, and bits 3 and 4 never set.

A set bit still keeps part of its capacitance for a few time constants of its switch nodes, so in the runs made while sizing the bank the frequency crept up by about 15 MHz over 20 ns after bit 4 was set. The band sweep (benches/osc_sweep.sp) waits 18, 12 or 6 ns longer at a point that sets bit 4, 3 or 2, and the band search must allow the same after each step.

The local inverter's pull-up has since become an NMOS follower on the band bit with a small mirrored sink, which holds the open switch nodes near 1 V instead of vdd (Band switch overstress). Bit 4 now releases in 19 ns at tt and 32 ns at ss and 105 °C, 2 to 8 ns later than with the inverter.
