# I/Q error under mismatch and the trim range

The quadrature bench (benches/quadrature.sp, run by scripts/quadrature.tcl) holds the clocks block with its bias cell at the corner's lock point, band 17 and 0.927 V at tt, band 22 and 0.896 V at ss. Kit inverters drive the codes, and clk_i and clk_q each carry a clkbuf_16 input and 100 fF of wire. Where the first run is more than 20 MHz from 3.2 GHz, as when the cells have moved since the lock point was taken, the deck moves the band by the steps that the difference predicts and repeats that run. The spread that mismatch gives, 3.204 to 3.219 GHz at tt and 3.208 to 3.215 GHz at ss in the sign-off run below, stays with the held vctrl. The oscillator starts in the Q-lagging mode. The error is the lag of each clk_q rise behind the clk_i rise before it, less 90 degrees, averaged over 24 cycles from 48 ns. One ngspice run holds the whole trim search of a sample. Each code restarts the transient from the operating point with new trim bits and the circuit is never parsed again, so the sample keeps its mismatch. A code run again later in the same process read 19.4204 degrees against 19.421 in a fresh process with the same seed.

## Result

The trimmed error misses 1.5 degrees at 3 of 8 samples at tt and 5 of 8 at ss. The untrimmed error is larger than the trim can reach at tt, and at ss the trim step shrinks to a quarter of its tt value.

| Corner | Sample | Untrimmed (deg) | Codes run (error in deg) | Code kept | Trimmed (deg) |
|---|---|---|---|---|---|
| tt | 1 | 7.970 | 0 (7.970), 15 (1.572) | 15 | 1.572 |
| tt | 2 | -1.379 | 0 (-1.379), -4 (0.056) | -4 | 0.056 |
| tt | 3 | 5.060 | 0 (5.060), 13 (-0.354), 12 (0.245) | 12 | 0.245 |
| tt | 4 | -8.731 | 0 (-8.731), -15 (-3.027) | -15 | -3.027 |
| tt | 5 | -4.897 | 0 (-4.897), -12 (-1.689), -15 (-0.887) | -15 | -0.887 |
| tt | 6 | -7.288 | 0 (-7.288), -15 (1.274), -13 (0.575), -12 (0.105) | -12 | 0.105 |
| tt | 7 | -1.557 | 0 (-1.557), -4 (1.372), -2 (0.117) | -2 | 0.117 |
| tt | 8 | 12.876 | 0 (12.876), 15 (8.300) | 15 | 8.300 |
| ss | 1 | 3.032 | 0 (3.032), 8 (2.616), 15 (1.527) | 15 | 1.527 |
| ss | 2 | -1.513 | 0 (-1.513), -4 (-1.080), -14 (-0.026) | -14 | -0.026 |
| ss | 3 | 3.696 | 0 (3.696), 9 (2.680), 15 (2.258) | 15 | 2.258 |
| ss | 4 | -3.569 | 0 (-3.569), -9 (-2.573), -15 (-2.062) | -15 | -2.062 |
| ss | 5 | -3.654 | 0 (-3.654), -9 (-2.972), -15 (-2.482) | -15 | -2.482 |
| ss | 6 | -2.339 | 0 (-2.339), -6 (-1.309), -14 (-0.345), -15 (-0.240) | -15 | -0.240 |
| ss | 7 | -0.703 | 0 (-0.703), -4 (0.200), -3 (-0.092) | -3 | -0.092 |
| ss | 8 | 9.737 | 0 (9.737), 15 (8.600) | 15 | 8.600 |

The figures come from `signoff sim -j 2 --schematic --out build/quadrature/signoff_schematic signoff/himqo.toml quadrature --corner tt,ss --samples 8`, on the schematic cells with the trim varactors drawn as m fingers and the c2c with resistor loads.

## CPU time

A sample took 3.0 to 7.6 minutes of CPU (one thread, timed on a core that was free), 5.0 on average at tt and 4.8 at ss, about 90 s for each code that the search runs, with 2 to 4 codes a sample. The search at one corner, 8 samples, took 40 minutes of CPU at tt and 38 at ss. With an extracted bank that carries wire resistance, from the layout in progress, the first code of tt sample 1 had not finished its 56 ns after 18 minutes of CPU, so a sample would need an hour or more.

## Read time

At tt the error creeps after the swing and vvar have settled. The next table follows one run at tt (seed 1 outside signoff, code 0, on the cells before the trim varactors were drawn as m fingers), read over 16 cycles from each time.

| Start of the read | Error at the outputs | Error at the tanks | Frequency | vvar |
|---|---|---|---|---|
| 20 ns | 8.839 deg | 6.661 deg | 3.19464 GHz | 1.20756 V |
| 30 ns | 9.248 deg | 7.033 deg | 3.19524 GHz | 1.20802 V |
| 40 ns | 9.136 deg | 6.917 deg | 3.19560 GHz | 1.20835 V |
| 50 ns | 9.013 deg | 6.796 deg | 3.19577 GHz | 1.20855 V |
| 60 ns | 8.957 deg | 6.740 deg | 3.19583 GHz | 1.20869 V |
| 80 ns | 8.934 deg | 6.719 deg | 3.19584 GHz | 1.20891 V |

The frequency is within 1 MHz of its final value from about 25 ns, but the error settles only near 60 ns, with a time constant of about 12 ns. At ss (same seed) the error is within 0.01 degree of its final value from 35 ns. The bench reads from 48 ns, where the error at tt is still about 1 % of its size above its final value. That is 0.09 degree on a 9 degree error and under 0.02 degree on a trimmed one. A later read costs about 1.6 s of CPU for each nanosecond of every run. The bench prints the change of the error between the two halves of its read window as drift_untrimmed_deg, from -0.05 to +0.03 degree.

## Cause of the untrimmed error

Mismatch was switched on in one block at a time, with the parameter MC_MM_SWITCH = 1 on that block's subcircuit and 0 elsewhere, and then on every device except the varactors, which are wrapped in a subcircuit with MC_MM_SWITCH = 0. These runs use seed 1 outside signoff at tt, code 0, read from 48 ns, on the schematic cells with the trim varactors drawn as m fingers and the c2c with its earlier PMOS mirror loads.

| Mismatch in | Error at the outputs | Error at the tanks |
|---|---|---|
| nothing | 0.16 deg | 0.17 deg |
| every device | 11.36 deg | 9.10 deg |
| vco_core only | 5.90 deg | 5.73 deg |
| bank only | 3.10 deg | 3.03 deg |
| c2c only | 1.99 deg | 0.23 deg |
| bias only | 0.51 deg | 0.31 deg |
| cml_div2 only | 0.15 deg | 0.16 deg |
| every device but the core's varactors | 5.76 deg | 3.68 deg |
| every device but all varactors | 2.71 deg | 0.69 deg |

The varactors set most of the tank error. The kit's cap_var_lvt model gives each instance a capacitance mismatch through terms that scale with finger length, width and area. By those terms a tuning varactor of the core (w = 8.4 um, l = 0.25 um, vm = 22) has a standard deviation of 2.3 % of its largest capacitance and 2.0 % of its smallest. With 0.5 um fingers it would be 1.5 % and 2.0 %, and with 1 um fingers 1.0 % and 1.8 %. A trim unit of four minimum varactors has 15 %. Note that a kit varactor written with m = 4 draws its mismatch once for all four fingers. Over 40 seeds at tt and 1 V, one minimum varactor with m = 4 spread by 29.6 % (one sigma), four separate instances by 12.2 % and one instance with vm = 4 by 13.7 %. The schematic bank, whose trim varactors carry m, therefore gives its trim units about twice the mismatch of the extracted bank, which has one instance for each finger. A difference of the I and Q tank capacitances moves the I/Q phase by about Q/m times the relative detuning, so with a loaded Q near 9 and m = 0.5 a detuning of 0.1 % already gives about 1 degree.

The c2c buffers add their own skew, 1.8 degrees in the run above, and the trim corrects it together with the tank error because the error is judged at clk_i and clk_q. The same draws give a smaller error at ss, 3.0 degrees against 8.0 at tt for sample 1.

## Cause of the short trim

A set trim bit takes its varactors from -VDD to zero bias. The C(V) transition of cap_var_lvt lies above zero bias, so that swing uses only its tail. At 3.2 GHz one trim unit (w = 1 um, l = 0.18 um, vm = 4, no mismatch) changes by 0.17 fF between -1.8 V and 0 V at tt, and by 0.045 fF between -1.71 V and 0 V at ss, 105 C, where the kit moves the transition up by 0.112 V. The step at ss is therefore about a quarter of that at tt. The sign-off run measured 0.07 to 0.29 degree a code at ss against 0.27 to 0.84 at tt. Fifteen codes moved the error by 1.1 to 2.1 degrees at ss and by 4.0 to 8.6 degrees at tt.

The step is also uneven. At tt sample 7 the error moved by 1.67 degrees between codes 0 and -2 and by 1.25 between -2 and -4, and at tt sample 3 by 0.60 between codes 12 and 13, both above the 0.5 degree a code that the design review asks for (DR-8). Codes 0 and -1 and codes 12 and 13 cross carries of the binary trim, where the mismatch of the units adds up. The step also grows with the size of the error. With seed 1 outside signoff on the same cells as the cause table, code +15 read 4.74 degrees and code -15 read 19.42 (from 60 ns), against 11.36 at code 0.

## Fix

No change of the bench or the search reaches 1.5 degrees where even code +15 or -15 leaves more. The untrimmed error must be made smaller or the trim stronger, and each option is a design change of the bank, the QVCO or the logic.

| Change | Effect |
|---|---|
| Trim units that swing across the varactor's transition, for instance with the node between MIM and varactor held near vss rather than vdd, and a smaller series MIM to keep the step at 0.5 degree | keeps the step and the range near their tt values at ss, where fifteen codes now move the error by 1.1 to 2.1 degrees |
| Trim of 6 bits, codes -31 to +31, at the same step | doubles the range, and needs 6-bit trim ports in rtl/himqo_trim.sv and the registers |
| Tuning varactor fingers of 0.5 um | lowers its mismatch from 2.3 % to 1.5 % by the kit model, at the cost of the tank Q (7.4 against 8.6) and the temperature stability of Kvco that the 0.25 um fingers were chosen for (Kvco over corners) |
| Trim varactors as separate instances in the schematic | the schematic then draws the same mismatch as the extracted bank, 15 % for a unit rather than 29 % |
| Less skew in the c2c buffers | lowers the 1 to 4 degrees of buffer skew that the trim must also absorb |

The largest untrimmed errors seen are 12.9 degrees at tt and 9.7 at ss. At a step of 0.4 degree a code that needs about 32 codes each way, so the trim units that hold their step at ss and a 6-bit code together reach every sample seen here.

## On the extracted bank

In the clean-clone CI run recorded in the README, the bench ran on the extracted bank in both tanks. After the trim search 5 of 8 samples at tt and 5 of 8 at ss stay above 1.5 degrees (worst 7.17 at tt and 4.56 at ss), with 1.08 to 9.43 degrees untrimmed at tt and 0.03 to 5.10 at ss. The step is 0.09 to 0.21 degree a code at tt and 0.01 to 0.10 at ss, a third or less of the schematic's. The bank bench (benches/bank_q.sp at band 16, tt) shows why: all 31 trim units change the extracted bank's differential capacitance by 0.60 fF (921.8 fF at code 0, 922.4 fF at code 31), against 1.02 fF on the schematic, because the units' nodes carry the well and wiring capacitance of the drawn fingers. Either way the range is an order of magnitude short of what 2.3 % varactor mismatch needs, so the fix is a stronger trim, not a finer search.

## Second attempt: divided trim with a 7-bit code

The trim was rebuilt after the first attempt. Each trim cell is a series MIM from the tank node to a back node, a shunt MIM from the back node to vss, and two minimum cap_var_lvt fingers from the bit line to the back node. The back nodes sit at vdd/3, so a bit swings its fingers between the flat parts of C(V) on either side of the transition. Bit k has 2^k cells a side and six bits a tank, and the logic's signed-magnitude code runs from -63 to +63, a positive code setting bits on tank I. By AC at 3.2 GHz a code adds about 0.25 fF a node at tt, ss and ff.

The bench searches each sample in three runs of one ngspice process. It runs code 0, then a probe of the sign that lowers the error (the error over 0.3 degree a code, kept within 16 to 24 codes), then the code that the slope between the two predicts, rounded and clamped to ±63. It keeps the code with the smallest error and prints the codes and the slope as figures that gate nothing. A run that reads too few edges, leaves the Q-lagging mode or runs more than 20 MHz from 3.2 GHz after the band correction fails the bench, as does a search that stops before its probe. On the schematic bank the lock points are band 9 at tt and band 15 at ss, both at the vctrl of the first attempt.

### Read time

The settling runs below use the runner (seed 1 outside signoff, which draws other values than the sign-off's sample 1) at codes 0 and 40, read over 8 cycles from each time.

| Start of the read | tt, code 0 | tt, code 40 | ss, code 0 | ss, code 40 |
|---|---|---|---|---|
| 30 ns | 0.872 deg | -12.393 deg | -1.322 deg | -8.592 deg |
| 36 ns | 0.899 deg | -11.955 deg | -1.305 deg | -8.558 deg |
| 42 ns | 0.886 deg | -11.674 deg | -1.297 deg | -8.538 deg |
| 48 ns | 0.869 deg | -11.537 deg | -1.291 deg | -8.527 deg |
| 56 ns | 0.851 deg | -11.468 deg | -1.289 deg | -8.508 deg |
| 62 ns | 0.845 deg | -11.454 deg | -1.287 deg | -8.500 deg |
| 100 ns | 0.832 deg | -11.465 deg | | |

The differential swing is within 0.2 % of its final value from about 40 ns at tt and 36 ns at ss, and the frequency within 0.3 MHz. vvar creeps by 0.01 to 0.02 mV a nanosecond after that and moves the error by under 0.02 degree. A set code settles more slowly than code 0, and the tank's own error moves with the output's, so the trim capacitance itself is still settling.

Each nanosecond costs about 2.5 s of CPU in each run on a lightly loaded machine. The bench therefore reads from 42 ns at tt and 36 ns at ss and stops 3.4 ns later. At 42 ns a code of 40 at tt still reads 0.2 degree beyond its final error (0.08 degree at 48 ns, which three runs cannot afford), so a trimmed figure at tt near that code can be up to about 0.2 degree lower than the settled error. At ss the reading is within 0.06 degree. `.option bypass=1` saved 11 % of the CPU time but moved the error at the outputs by 1.7 to 1.8 degrees at code 0 (the tank's by 0.1), so it is not used.

### Result

The trimmed error meets 1.5 degrees at every sample at ss and at 7 of 8 at tt. It misses at tt sample 7, at 1.902 degrees, where the predicted code crossed the carry into bit 5.

| Corner | Sample | Untrimmed (deg) | Codes run (error in deg) | Slope (deg a code) | Code kept | Trimmed (deg) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 2.617 | 0 (2.617), 16 (-1.334), 11 (0.751) | -0.247 | 11 | 0.751 | 298 |
| tt | 2 | 8.152 | 0 (8.152), 24 (1.314), 29 (-0.597) | -0.285 | 29 | -0.597 | 300 |
| tt | 3 | -1.392 | 0 (-1.392), -16 (0.714), -11 (-0.450) | -0.132 | -11 | -0.450 | 333 |
| tt | 4 | -1.743 | 0 (-1.743), -16 (-0.304), -19 (0.411) | -0.090 | -16 | -0.304 | 312 |
| tt | 5 | -0.009 | 0 (-0.009), -16 (4.392) | -0.275 | 0 | -0.009 | 191 |
| tt | 6 | 1.502 | 0 (1.502), 16 (-2.352), 6 (0.922) | -0.241 | 6 | 0.922 | 355 |
| tt | 7 | -7.701 | 0 (-7.701), -24 (-2.519), -36 (1.902) | -0.216 | -36 | 1.902 | 317 |
| tt | 8 | -1.219 | 0 (-1.219), -16 (3.414), -4 (-0.282) | -0.290 | -4 | -0.282 | 294 |
| ss | 1 | -1.129 | 0 (-1.129), -16 (1.154), -8 (-0.695) | -0.143 | -8 | -0.695 | 256 |
| ss | 2 | 0.506 | 0 (0.506), 16 (-1.674), 4 (-0.496) | -0.136 | 4 | -0.496 | 303 |
| ss | 3 | -3.718 | 0 (-3.718), -16 (-1.405), -26 (-0.171) | -0.145 | -26 | -0.171 | 266 |
| ss | 4 | -2.530 | 0 (-2.530), -16 (-0.323), -18 (-0.093) | -0.138 | -18 | -0.093 | 290 |
| ss | 5 | 1.165 | 0 (1.165), 16 (-1.047), 8 (-0.092) | -0.138 | 8 | -0.092 | 325 |
| ss | 6 | 1.048 | 0 (1.048), 16 (-1.119), 8 (-0.119) | -0.136 | 8 | -0.119 | 291 |
| ss | 7 | -3.129 | 0 (-3.129), -16 (-0.776), -21 (-0.023) | -0.147 | -21 | -0.023 | 418 |
| ss | 8 | 1.954 | 0 (1.954), 16 (-0.198), 15 (-0.146) | -0.135 | 15 | -0.146 | 358 |

At tt sample 5 the slope pointed back to code 0, so the search stopped after two runs. At tt sample 4 the probe read less than the predicted code and was kept.

The figures come from `signoff sim -j 2 --schematic --corner tt --samples 8 signoff/himqo.toml quadrature` and the same command at ss, on the schematic bank. The untrimmed error is 0.009 to 8.15 degrees at tt and 0.51 to 3.72 at ss, against up to 12.9 and 9.7 with the first trim. The trim's range covers it with room to spare, since the smallest slope seen, 0.090 degree a code at tt, still gives 5.7 degrees over 63 codes.

### CPU time

A three-run sample took 294 to 355 s of CPU at tt and 256 to 418 s at ss, with two ngspice runs of this bench and up to five of other benches on the 8 cores. The eight samples took 40.0 minutes of CPU at tt and 41.8 at ss, 5.0 and 5.2 minutes a sample, and 21 minutes of wall time each at two samples at a time. The CPU time of a nanosecond grows with the load of the machine, from 2.5 s with few other runs to 3.6 to 4.3 s with the machine full, so ss sample 7 (418 s) and one diagnostic run (195 s for one code) went over the share of 6 minutes that three runs may take. The budget is met on a machine with free cores and not on a full one.

### Cause of the miss at tt

The three-run search assumes that the trim is linear. At ss it nearly is: the slope is 0.135 to 0.147 degree a code in every sample, and the third code lands 0.02 to 0.71 degree from the line through the first two. At tt the same draws give slopes from 0.090 to 0.290 degree a code, and the third code lands 0.22 to 1.83 degrees from the line, so the weights of the bits move with mismatch at tt. Single codes of tt sample 7, run on the same netlist and seed, show the carry into bit 5.

| Code | Error (deg) |
|---|---|
| 0 | -7.701 |
| -24 | -2.519 |
| -31 | -0.603 |
| -32 | 1.081 |
| -36 | 1.902 |

The carry from -31 to -32 moves the error by 1.68 degrees, about six times the sample's mean step and far above the two steps that the trim may carry. The 31 cells of bits 0 to 4 give 0.229 degree a cell and the 32 cells of bit 5 give 0.274. Code -31 would meet the row at 0.603 degree, but the secant from a probe at -24 overshoots to -36. A sample whose zero falls inside such a carry can be trimmed no closer than half of it, 0.84 degree here.

The schematic bank writes each bit's fingers as one varactor with m = 2N, which draws one mismatch sample for the whole bit and side (see the note on trim varactor multiplier and mismatch). That likely sets the spread of the bit weights seen here and overstates it against a layout whose fingers each draw their own. Two changes would close the row. The mismatch of the trim varactors must be drawn as laid out in the netlist that the bench reads (the vm form of the extracted bank), and the bench then needs a rerun on that netlist. Where the carry stays above two steps, the search must bracket the zero from both sides (a fourth run at the code next to the kept one across the nearer carry), which the budget of three runs a sample does not allow.

## Third attempt: the extracted bank with the fingers' mismatch as drawn

The bench was run again on the extracted bank, with the unit sides set on it for binary weights and range (Trim bit weights in the drawn bank), and with every multi-finger varactor written with the kit's vm by the bench runner (Trim varactor multiplier and mismatch). The bench now also recognises the extracted bank in the netlist that signoff supplies, whose first line signoff rewrites, so it starts at the extracted bank's lock band instead of moving from the schematic's.

| Corner | Sample | Untrimmed (deg) | Code kept | Trimmed (deg) | CPU (s) |
|---|---|---|---|---|---|
| tt | 1 | 1.144 | 5 | 0.026 | 715 |
| tt | 2 | 5.431 | 24 | 0.261 | 479 |
| tt | 3 | 4.695 | -23 | 0.188 | 440 |
| tt | 4 | 1.707 | -7 | 0.211 | 487 |
| tt | 5 | 2.541 | 12 | 0.198 | 457 |
| tt | 6 | 1.657 | 7 | 0.192 | 481 |
| tt | 7 | 8.076 | -33 | 0.524 | 494 |
| tt | 8 | 4.673 | 22 | 0.032 | 458 |
| ss | 1 | 1.057 | -9 | 0.008 | 315 |
| ss | 2 | 4.929 | 39 | 0.240 | 376 |
| ss | 3 | 2.364 | -19 | 0.192 | 401 |
| ss | 4 | 1.178 | 8 | 0.030 | 368 |
| ss | 5 | 3.379 | 23 | 0.046 | 418 |
| ss | 6 | 1.654 | 11 | 0.144 | 368 |
| ss | 7 | 2.104 | -13 | 0.024 | 371 |
| ss | 8 | 4.683 | 34 | 0.285 | 404 |

Every sample meets 1.5 degrees after trim. The worst, tt sample 7 at 0.524 degree, keeps code -33, just past the carry into bit 5. The figures come from the clean-clone CI run recorded in the README (`signoff run signoff/himqo.toml`). The untrimmed errors are signed in the bench's log and given here as magnitudes. An earlier run of the same bench on the bank before its last resizing (`signoff sim --samples 8`) read 0.015 to 0.237 degree after trim at tt, where the schematic bank's tt sample 7 had missed at 1.902.

A sample took 315 to 715 s of CPU in CI, with every core busy and up to twice as many ngspice runs as cores, so the plan's 6 minutes a sample held for 1 of the 16 samples (ss sample 1) and missed for the other 15. The extracted bank's tanks run at about the schematic's speed once the inner bars of the bias resistors are joined (Trim bit weights and the back node resistors), so most of the excess comes from the load of the machine, as in the second attempt.
