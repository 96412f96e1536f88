# Trim bit weights in the drawn bank

The six-bit trim is drawn from trim cells, and bit k has exactly 2^k cells a side. A cell's step depends on the capacitance on its back node, and on the drawn bank that capacitance is not the same for every bit. The cells of a small bit carry more wiring and more bias resistor body a cell than the cells of bit 5, so each bit has its own series and shunt unit sides, set on the extracted bank. Every cell of one bit is identical, and the outp and outn halves are mirror images.

## Floorplan

The trim is drawn as trim cells on a 5.56 um pitch, 16 to a row. A cell holds its two varactor fingers, a via stack from the well spine up to the shunt MIM's top plate, the shunt unit over a vss bar, the series unit above it and a strap to an outp bar. Two rows face each other across one outp bar. Bit 5 fills the two rows next to the axis, bit 4 the third row, and bits 3, 2, 1 and 0 share the fourth row (8, 4, 2 and 1 cells). The resistors of bits 3 to 0 lie above their own cells and come down to the spine between two fingers. The resistors of bits 5 and 4 lie right of the cells, with their leads up the right side.

## Unit sides

| Bit | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Series unit side (um) | 1.56 | 1.54 | 1.52 | 1.50 | 1.50 | 1.49 |
| Shunt unit side (um) | 1.51 | 1.49 | 1.50 | 1.49 | 1.50 | 1.50 |
| Back node capacitance a cell, extracted (fF) | 2.53 | 2.48 | 2.33 | 2.27 | 2.31 | 2.18 |

On the extracted bank at tt, 0.01 um more on the series side raises a cell's step by about 1.6 %, and 0.01 um less on the shunt side raises it by about 0.8 %. The two sides of a cell must add up to 3.12 um or less, because the unit centres are 3.1 um apart and capm.11 needs 1.34 um from each MIM to the other unit's bottom plate. All series units are larger than the first drawing's 1.4 um and the shunt units smaller than its 1.6 um.

Bit 0's step moves more with the corner than the other bits' steps. With 1.55 um series and 1.48 um shunt its step was about 1.5 % above theirs at ss and 0.8 % below at ff. Making both of its sides 0.01 um larger raises its step at ff by about 0.45 % and leaves it at ss, and 0.01 um more shunt lowers it by about 0.7 % at both, so bit 0 has the largest shunt unit. A carry sees a difference of the per-cell steps times the weight of the new bit, so bit 4 must not run ahead of bits 0 to 3, and bit 5 not ahead of bits 0 to 4. Bit 4 has 0.01 um more shunt than bit 3 for that reason.

## Result

The figures are from benches/trim_bank.sp at band 16 and 3.2 GHz. Steps are per tank node (twice the differential change), and weights are in units of the mean step. The extracted netlist is `build/layout/bank_rc.spice`, and the netlist with the inner resistor bars joined is `build/layout/bank_rc_merged.spice`, which the oscillator and loop benches use. The schematic is cells/bank.sp with each bias resistor written as its drawn bars.

| Corner | Netlist | Mean step | Largest step (codes) | Smallest step | Range | Weights of bits 0 to 5 |
|---|---|---|---|---|---|---|
| tt | extracted | 0.262 fF | 0.263 fF (3 to 4) | 0.238 fF | 16.49 fF | 1.00 2.01 4.02 8.02 15.96 32.00 |
| ss | extracted | 0.263 fF | 0.265 fF (2 to 3) | 0.235 fF | 16.55 fF | 1.01 2.01 4.02 8.03 15.96 31.98 |
| ff | extracted | 0.245 fF | 0.251 fF (31 to 32) | 0.226 fF | 15.41 fF | 0.99 2.01 4.01 8.01 15.96 32.02 |
| tt | joined bars | 0.262 fF | 0.266 fF (7 to 8) | 0.241 fF | 16.52 fF | 1.00 2.00 4.01 8.03 15.97 31.99 |
| ss | joined bars | 0.263 fF | 0.265 fF (7 to 8) | 0.236 fF | 16.56 fF | 1.01 2.01 4.02 8.04 15.97 31.97 |
| ff | joined bars | 0.245 fF | 0.250 fF (1 to 2) | 0.232 fF | 15.44 fF | 0.99 2.01 4.00 8.02 15.97 32.01 |
| tt | schematic | 0.347 fF | 0.369 fF (57 to 58) | 0.194 fF | 21.84 fF | 1.01 2.07 4.04 8.04 16.07 31.78 |
| ss | schematic | 0.336 fF | 0.350 fF (9 to 10) | 0.196 fF | 21.15 fF | 1.01 2.06 4.03 8.04 16.06 31.79 |
| ff | schematic | 0.337 fF | 0.372 fF (13 to 14) | 0.175 fF | 21.22 fF | 0.99 2.09 4.05 8.04 16.08 31.76 |

The step a cell on the extracted bank is 0.2611 to 0.2629 fF a node at tt, 0.2621 to 0.2649 fF at ss and 0.2429 to 0.2462 fF at ff, so the cells of the six bits lie within 1.4 % of each other at every corner. The netlist with joined bars gives the same per-cell steps within 0.0007 fF. The extracted trim is monotonic at every corner, its largest step is 0.27 fF a node (about 0.4 degree at the review's S of 62 rad), and its range is at least 15.41 fF a node. That is 4 % above the 14.80 fF the trim needs at ff, which is 0.6 % of the 2.466 pF tank node at ff. The bank's Q at band 0 and code 0 (benches/bank_q.sp on the extracted bank) is 46.7 at tt, 34.1 at ss and 69.2 at ff, and at band 16 it is 59.6, 46.5 and 76.8. The differential capacitance at band 16 and code 0 is 932.5 fF at tt, 1047.4 fF at ss and 826.0 fF at ff.

The schematic's step is about a third larger than the extracted one, because it has no wiring on the back nodes and no n-well junction capacitance under the widened finger wells (Magic adds 120 aF/um2 there). Use the extracted bank for any figure that depends on the trim step.

## What failed

The first drawing placed the finger rows next to the axis, the MIMs of each bit in one group of columns beside them, and all back nodes on tracks above the rows. On the extracted bank at tt bit 0 gave 0.35 of the mean step, because its single cell carried 14.1 fF of back node wiring against 2.1 fF a cell on bit 5. The cell floorplan above fixed most of that.

With the cell floorplan and one unit size for every bit (1.4 um series, 1.6 um shunt), the extracted trim still fell short in two ways. Its step a cell grew with the bit, so the carry from code 31 to code 32 was the largest step, and its range at ff was below the 14.80 fF it needs. Both come from the back node capacitance in the table above and from the bias resistors' body capacitance (Trim bit weights and the back node resistors), which weigh most on the small bits.

The reduction of the extracted netlist (scripts/bank_reduce.py) also hid part of this. Where it joined the pins of the MIM units of one bit, it moved capacitance entries in place, and for some nodes it kept only one side of a pair, which the writer does not read. The reduced netlist then lost 14.5 to 16.5 fF of bit 5's 68.7 fF back node capacitance and up to 7 fF of bit 4's, unequally on the two halves, so bit 5 read about 3 % too strong. The tables are now rebuilt on the joined names, and every back node in the reduced netlist carries the same capacitance as in Magic's netlist. The sign-off netlists were built with the fixed reduction.

| Extracted, tt | Unit sides | Reduction | Carry 31 to 32 | Range |
|---|---|---|---|---|
| First cell floorplan | 1.4 and 1.6 um on every bit | lossy | 0.643 fF | 13.46 fF |
| First cell floorplan | 1.4 and 1.6 um on every bit | fixed | 0.392 fF | 12.84 fF |
| Cell floorplan | 1.46 to 1.52 um series, 1.49 and 1.50 um shunt | fixed | 0.209 fF | 15.76 fF |
| Cell floorplan | table above | fixed | 0.259 fF | 16.49 fF |

With one unit size the fixed reduction gives weights of 0.92, 1.86, 3.88, 7.95, 15.93 and 32.46 at tt, and a range of 11.82 fF a node at ff.

The unit sides of each bit first set the series units to 1.46 to 1.52 um. That trim was binary, but its range at ff was 14.64 fF a node, 1 % short of the 14.80 fF needed. It had been checked against 13.4 fF, 0.6 % of a 2.24 pF tank node, while the tank node at ff is 2.466 pF. The series units were then made 0.03 um larger on every bit (0.04 um on bit 0), which raised the mean step by 4.7 % at tt, 4.2 % at ss and 5.3 % at ff and added 3.0 fF to the differential capacitance at band 16 and code 0. Bit 4's shunt unit and both of bit 0's sides were set afterwards to hold the carries and the corner spread described under Unit sides.

## Open

The sides of each bit were set on the extracted bank at tt, ss and ff, and a redrawing of the trim wiring changes them. After any change to the trim rows or the bias resistors you must check the per-cell steps again with benches/trim_bank.sp on `build/layout/bank_rc.spice` at tt, ss and ff.

Magic's netlist gives the tank node outn about 208 fF of wiring to vss and outp about 76 fF. The trim's back nodes are equal on the two halves, and the cause of this difference has not been looked for.
