# Band switch overstress

An open band switch now has its two nodes held near 1 V instead of at vdd. Each bit drives its bias resistors from an NMOS follower XF on its band bit, and a small mirrored sink XJn loads the follower so that its level is fixed. The tank swing rides on that level, so on the extracted bank the open switch sees at most 1.54 V from drain to gate at tt and 1.65 V at ff, against 2.35 and 2.46 V before and the kit's 1.95 V for the nfet_01v8 (1.8V NMOS FET, operating voltages). The trim bench on the extracted bank now reads vmax_band_switch_v = 1.820 V at tt and 1.903 V at ff, so the row is met. Both figures come from a closed switch, whose gate sits at vdd.

## The design

When a bit is set, its band line b is at vdd. XF then pulls its resistor node r up to about one gate-source drop below vdd, and the bias resistors carry that level to the switch nodes. When a bit is cleared, XF turns off and the pull-downs XD discharge the switch nodes and r through the resistors within a few ns, as before. A follower alone would drift towards vdd on leakage, so each XJn sinks a few uA, mirrored from the diode XM that the long pfet XQ feeds.

| Device | Connection | Size | Reason |
|---|---|---|---|
| XF0 to XF2 | drain vdd, gate b, source r | w = 1, l = 0.15 um | follower of a small bit |
| XF3, XF4 | drain vdd, gate b, source r | w = 2 and 4 um | charges the switch nodes within about 20 ns |
| XJ0n to XJ2n | r to vss, gate nb | w = 0.5 um, one unit | fixes the follower's level |
| XJ3n, XJ4n | r to vss, gate nb | w = 2 and 4 um, 4 and 8 units | shortens the last part of the release |
| XM | diode, nb to vss | w = 0.5 um | the unit that each load mirrors |
| XQ | pfet from vdd, gate vss, into nb | w = 0.42, l = 10 um | about 1 uA with no reference |

The followers replace the pfets of the local inverters, and the sinks are the former inverter nfets with their gates moved to nb, so each bit keeps its device count. The drawn bank gains a bias column between bit 0 and the supply spine, and nb runs to every bit on an m4 track just above the axis. Each follower shares the grounded ring of its sink, since its own drain is on vdd.

The level follows the nfet's threshold. Over the corners it lies between 0.81 and 1.16 V (bank alone, DC, band 31).

| Corner | Level of bits 3 and 4 | Level of bits 0 to 2 |
|---|---|---|
| tt, 27 C | 0.98 V | 1.01 V |
| ff, 1.89 V, -40 C | 1.06 V | 1.08 V |
| ff, 1.89 V, 125 C | 1.14 V | 1.16 V |
| ss, 1.71 V, 105 C | 0.90 V | 0.94 V |
| ss, 1.71 V, -40 C | 0.81 V | 0.85 V |

## How it was measured

The trim bench (scripts/trim.tcl) was run standalone on the schematic cells and, for the adopted design, through `signoff sim signoff/himqo.toml trim` on the extracted bank. Its vmax_band_switch_v is the larger of two runs. The open run sets band 31 and opens every switch, and the band run sits at the band nearest 3.2 GHz, where most switches are closed.

The band switch bench (benches/bank_switch.sp, read by scripts/bank_switch.py) runs the whole QVCO on the schematic bank at band 15 with vctrl at VDD - 0.45 V, the top of the pump's window, and sets bit 4 at 30 ns, which gives band 31. The frequency is averaged over ten cycles. The release time is the last time that this frequency is more than 1 MHz from its mean over the last 10 ns of the 130 ns run. The switch voltages, each node's minimum and the band 31 frequency are read over the last 15 ns. The same bench was run on the unchanged bank for comparison. The tuning bench's f_high also reads band 31 at VDD - 0.45 V, so the change in the band 31 frequency here is the change in coverage.

Static current is that of one bank alone at DC with every bit set (band 31), less the 6 uA of the trim bias divider. Tank Q is from benches/tank_q.sp at band 31, tt.

You can rerun the switch bench on the cells as they stand with `tclsh scripts/runbench.tcl bank_switch tt` and read it with `python3 scripts/bank_switch.py build/bench/bank_switch/tt`. It takes about two minutes.

## Unchanged bank

| Figure (schematic) | tt | ss, 105 C | ss, -40 C | ff, -40 C |
|---|---|---|---|---|
| Open switch, drain to gate (switch bench) | 2.41 V | 2.26 V | 2.28 V | 2.53 V |
| Band 31 frequency | 3.7978 GHz | 3.6598 GHz | 3.6986 GHz | 3.9413 GHz |
| Release of bit 4 | 14.9 ns | 24.0 ns | 19.0 ns | 9.0 ns |

The trim bench gives 2.383 V at tt and 2.507 V at ff on the schematic, both from the open run.

## Attempt 1: one shared level for the pull-up pfets

A diode-connected nfet (w = 4 um) from vdd, loaded by a long nfet (w = 0.42, l = 20 um, gate at vdd), made one level vsw of about 1.0 V for the bank. The sources of the local inverters' pfets moved from vdd to vsw, with their wells left at vdd.

| Figure | Result |
|---|---|
| Open switch, drain to gate, tt (switch bench) | 1.59 V |
| vmax_band_switch_v, tt (trim bench, schematic) | 1.815 V on a closed switch, 1.626 V in the open run |
| Release of bit 4, tt | 87.6 ns, with bit 4's nodes still rising 100 ns after the bit was set |
| Band 31 frequency, tt | 3.7755 GHz |
| Static current, tt | 2.8 uA a bank |

The level was right, but the pull-ups were too weak to release a bit. With its source at about 1 V and its well at vdd, the pfet's threshold rises by the body effect. At DC the pfet of bit 4 (w = 4 um, source at 1.05 V, gate at 0 V) passes 16 uA for a 0.1 V drop at tt, but only 1.35 uA at ss, 1.71 V, -40 C, about 74 kOhm. With its well on its source it would pass 7.8 uA there, and the level itself falls to 0.86 V at that corner, so a wider pfet does not fix it. At ss, -40 C the switch bench stopped at its start with a time step too small, and the bank alone found an operating point that draws 130 uA more at band 31, which was not traced. At ss, 105 C the kit's continuous nfet_01v8 model gives the long load (w = 0.42, l = 20 um) 962 uA for 1 V on its drain, against 2.8 uA at tt. A check that cannot run counts as failed, and the release at tt was already six times the old one, so the attempt was dropped without the ff runs.

## Attempt 2: a follower on each bit with a long load

Each bit's pfet pull-up was replaced by the nfet follower XF described above, and each r node got its own long nfet load to vss (w = 0.42, l = 20 um, gate at vdd). The inverter nfets stayed on g.

| Figure | Result |
|---|---|
| Open switch, drain to gate, tt (switch bench) | 1.66 V |
| Release of bit 4, tt | 26.4 ns |
| Band 31 frequency, tt | 3.7791 GHz |
| Static current at band 31 | 14.0 uA at tt, 24.6 uA at ff, -40 C |
| Level at DC | 0.98 to 1.06 V at tt, 1.05 to 1.14 V at ff, -40 C |

The followers release a bit far faster than the pfets of attempt 1, because their gate is at the full band line. The bank alone found no operating point at ss, 105 C or -40 C, nor did the oscillator at ss, -40 C, so nothing was measured at ss. The long loads are the likely cause, since the kit's model of that device is not sound at ss, 105 C (attempt 1). It also needs five devices 20 um long, which do not fit in the bit columns beside the drivers. The trim bench was not run. The attempt was dropped for the attempt below, which keeps the followers and draws the loads as mirrors of one short diode.

## Attempt 3: a follower on each bit with mirrored loads (adopted)

This is the design described at the top. It was sized in two steps. With loads of 1, 1, 1, 2 and 4 units from bit 0 to bit 4, bit 4 released in 21.4 ns at tt and 36.3 ns at ss, 105 C. Doubling the loads of bits 3 and 4 brought that to 19.0 and 31.7 ns for about 15 uA more at band 31. The second sizing was kept.

| Figure (schematic, switch bench) | tt | ss, 105 C | ss, -40 C | ff, -40 C |
|---|---|---|---|---|
| Open switch, drain to gate | 1.60 V | 1.48 V | 1.41 V | 1.70 V |
| Least switch node voltage | 0.40 V | 0.37 V | 0.28 V | 0.46 V |
| Band 31 frequency | 3.7777 GHz | 3.6372 GHz | 3.6740 GHz | 3.9243 GHz |
| Change from the unchanged bank | -20.1 MHz | -22.6 MHz | -24.6 MHz | -17.0 MHz |
| Release of bit 4 | 19.0 ns | 31.7 ns | 23.5 ns | 10.8 ns |
| Static current a bank at band 31 | 31 uA | 24 uA | 31 uA | 56 uA |

At the swing's low peak the switch nodes stay at 0.28 V or more, so the open switch's junctions stay reverse-biased and its gate is at least 0.28 V below its drain and source, which keeps it off. The band 31 frequency falls by about 20 MHz because the open switch's junctions are less reverse-biased and carry more capacitance. The tuning bench's f_high at ss, -40 C was 3.4618 GHz on the extracted bank against the locked 3.28 GHz, so coverage keeps about 155 MHz. The release of bit 4 is 2 to 8 ns longer than before. The last few MHz come from the follower, whose gain falls as its current falls to the load's. Twenty ns after bit 4 is set the frequency is 0.9 MHz low at tt, 1.7 MHz at ss, -40 C and 3.0 MHz at ss, 105 C, against 0.0, 0.8 and 1.8 MHz before. The band sweep dwells 25 ns at a point that sets bit 4 (Bank switching time), so at ss its reading there may be about 1 MHz lower than before, far inside the 51 MHz of overlap at ss. At band 0 the bank draws only XQ's current, about 1 uA more than before. With every bit set, the two banks draw 63 uA at tt, under 1 % of the QVCO's 7.3 mA. The tank's Q at band 31 moves from 11.81 to 11.71 without the varactor branch and from 8.53 to 8.52 with it (benches/tank_q.sp, tt).

| Trim bench figure | tt, schematic | ff, schematic | tt, extracted | ff, extracted |
|---|---|---|---|---|
| vmax_band_switch_v | 1.815 V | 1.899 V | 1.820 V | 1.903 V |
| Open run | 1.593 V | 1.695 V | 1.535 V | 1.645 V |
| Band | 8 | 1 | 16 | 9 |
| s_rad | 49.67 | 69.73 | 45.74 | 62.49 |
| range_pct | 0.8792 | 0.8588 | 0.6675 | 0.6245 |
| step_max_deg | 0.4224 | 0.6009 | 0.2814 | 0.3615 |
| vmax_trim_varactor_v | 1.404 V | 1.440 V | 1.371 V | 1.404 V |

The schematic figures at tt are from the first sizing, which differs only in the loads of bits 3 and 4. The unchanged schematic bank gives s_rad 50.10, range_pct 0.8808 and step_max_deg 0.4269 at tt, and 69.82, 0.8590 and 0.6017 at ff, so the trim is unchanged. The extracted figures are the row on the drawn bank. The trim bench's band at tt is 16, the quadrature bench's lock point, so the lock point table stays as it was.

The largest voltage is now on a closed switch. Its gate sits at vdd, and its nodes, held at 0 V by the pull-downs, dip 10 to 20 mV below ground on the swing. At ff that reaches 1.903 V against 1.95 V, a margin that only a gate drive below vdd would widen.

The drawn bank passes LVS (348 devices and 15 ports), the bank's own DRC check and bank_q at 34.1 at ss, and `signoff run signoff/bank.toml` is open on the licon.16 tool row alone. Magic's DRC works in steps and clips its markers at their edges, and the bank's DRC check counts the marker on each trim varactor gate by its size. The trim units therefore start 0.3 um past a 0.1 um grid, where no gate crosses a step.
