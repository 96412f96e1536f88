# Trim range and step across corners

The trim must cover an I-Q capacitance of ±0.6 % of the tank capacitance, with no step above 0.5 degree. The rows trim_range and trim_step judge it on the extracted bank, which steps about a quarter less than the schematic, because the schematic has no back-node wiring and no well junction capacitance (Trim bit weights in the drawn bank). On the schematic bank the steps are 0.32 to 0.33 fF a node a code, and the step misses at ff, as the table shows.

| Corner | S (rad) | 0.6 % of C times S (deg) | Phase at code ±63 (deg) | I-Q capacitance at code 63 (% of C) | Largest step (fF a node) | Largest step (deg) |
|---|---|---|---|---|---|---|
| tt | 50.2 | 17.26 | 21.22 | 0.84 | 0.352 | 0.410 |
| ss | 25.3 | 8.69 | 11.40 | 0.82 | 0.338 | 0.198 |
| ff | 69.9 | 24.02 | 24.24 | 0.82 | 0.354 | 0.575 |

The two rows pull against each other at ff for two reasons. First, S is largest there. Second, the phase bends over the span, so a fixed capacitor as large as the trim's span moves the phase 26 % less at ff than S times its size, and the range in degrees needs 0.82 % of C where 0.6 % would do if the phase were linear. A step near code 0 meets the full small-signal slope of 1.62 degrees a fF. At ff, bit 1 is 4 % over its binary weight and bit 0 is 2 % under it, so the carry from code 1 to 2 (and from -2 to -1 and -6 to -5) is 1.10 units, 0.354 fF, and gives 0.575 degree. Even a plain unit of 0.320 fF gives 0.52 degree there. Steps beyond code 32 meet at most 1.40 degrees a fF and stay below 0.50 degree.

Both rows can be met at ff with more codes a side at the present range, or with a lower S (doc/notes/qvco-sensitivity.md), not by resizing the trim cell alone, because a unit small enough for 0.5 degree at code 0 (0.31 fF less the carry error) leaves 63 codes short of 24 degrees.

The figures come from the trim bench, `signoff sim signoff/himqo.toml trim --corner tt,ss,ff --schematic -j 1`. Each step in degrees is converted with the steepest slope measured (the small-signal S, or a secant from code 0 to 32, 32 to 63 or 0 to -63), so the figure bounds the step.

## On the extracted bank

With the unit sides raised for range (Trim bit weights in the drawn bank), `signoff sim signoff/himqo.toml trim --corner ff` on the extracted bank gave, at band 9 (3.205 GHz):

| Figure at ff | Value |
|---|---|
| S (rad) | 62.6 |
| I-Q capacitance at code ±63 | 15.44 fF, 0.626 % of the 2.466 pF node |
| Phase at code +63 and -63 (deg) | -18.5, 17.8 |
| Largest step | 0.250 fF, 0.363 degree |
| Monotonic | yes |

So at ff the capacitance range and the step are both met on the drawn bank. In degrees the range at code ±63 is 17.8 against the 21.5 that the small-signal S times 0.6 % would give, because the phase bends over the span (5 % between the two halves of the span at ff). The row trim_range is written in capacitance, as the plan gives it, and the bench prints range_margin_deg beside it as a figure that gates nothing.
