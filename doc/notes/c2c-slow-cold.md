# CML-to-CMOS buffer at ss and -40 C

## Fault

At ss, 1.71 V and -40 C the c2c after the CML divide-by-2 did not toggle. Its mirror output (node y) sat near 0.29 V with about 50 mV of swing, the self-biased inverter stayed at its trip point, and the divider bench (benches/div_delay.sp) found no feedback edge. The blocks bench runs at that point for the row osc_high_ss_cold, so it printed divider_ok = 0 and no model figures.

## Cause

The PMOS mirror (standard pfet_01v8, 3 um by 0.15 um) needed most of the supply. At ss and -40 C its threshold is 0.86 V, and at 150 to 190 uA a side it ran with about 0.5 V of overdrive, so the diode node x sat 1.36 to 1.42 V below VDD. The bias cell gives 13.4 uA there instead of 20 uA, but the mirror still took the largest share of the headroom. With the inputs at the divider's common mode of 1.46 V, the pair's sources were pulled up to the drains and the pair ran in deep triode (20 mV across it), so it could no longer steer the tail current. At the tank's 0.9 V the pair kept 0.15 V of margin, so the 3.2 GHz buffers still toggled.

You can see this with the operating-point bench (benches/c2c_op.sp). It sweeps the common mode with the real bias cell and reads y with the inputs 0.3 V apart each way. The previous cell gave these figures at ss, 1.71 V and -40 C:

| Figure | Tank, 0.9 V | Divider, 1.46 V |
|---|---|---|
| Mirror Vsg (V) | 1.36 | 1.42 |
| Node x (V) | 0.35 | 0.29 |
| Pair Vds (V) | 0.25 | 0.020 |
| Pair Vds above Vdsat (V) | 0.15 | -0.18 |
| Swing of y for 0.3 V in (V) | 1.61 | 0.011 |

The pair left saturation at a common mode of 1.03 V. The other crossing, ff at 1.89 V and 105 C, failed the same way because the bias rises to 30.2 uA there, and y moved 31 mV at 1.46 V.

## Fix

The mirror devices are now pfet_01v8_lvt at 14 um by 0.35 um, the shortest length the kit allows for that device. Node x sits 0.85 to 0.89 V below VDD at ss and -40 C, and the pair stays saturated up to a common mode of at least 1.51 V at the five points in the table below. The larger mirror moved the buffer's own duty up by about 1.5 %, and the clkbuf_16 multiplies that at ss. To re-centre it, the third inverter's PMOS was widened from 2.67 um to 2.86 um.

## Results

You get the operating point with `tclsh scripts/runbench.tcl c2c_op CORNER ?temp=T?`. Each column is the corner's own supply and temperature unless noted.

| Figure | ss, -40 C | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|---|
| Bias unit (uA) | 13.4 | 20.0 | 20.3 | 19.6 | 30.2 |
| Mirror Vsg at 1.46 V (V) | 0.89 | 0.83 | 0.86 | 0.78 | 0.80 |
| Pair Vds above Vdsat at 1.46 V (V) | 0.12 | 0.17 | 0.05 | 0.29 | 0.18 |
| Highest common mode with the pair saturated (V) | 1.60 | 1.66 | 1.51 | 1.80 | 1.67 |
| Swing of y at 1.46 V (V) | 1.18 | 1.16 | 1.01 | 1.24 | 1.07 |
| Least swing of y from 0.8 to 1.55 V (V) | 1.08 | 1.07 | 0.89 | 1.17 | 0.97 |

Both swap settings give the same swing. The buffer bench (`tclsh scripts/runbench.tcl c2c CORNER`) gave these figures before and after the change:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Duty at the I clkbuf_16 output (%) | 49.2 | 50.3 | 49.4 | 49.1 | 51.6 | 51.9 |
| Duty at the Q clkbuf_16 output (%) | 49.2 | 50.1 | 49.4 | 48.7 | 51.5 | 51.6 |
| Duty at 0.40 V tank amplitude (%) | 49.8 | 50.4 | 52.6 | 49.4 | 51.9 | 52.2 |
| Duty at 0.70 V tank amplitude (%) | 48.8 | 50.7 | 47.7 | 50.0 | 51.3 | 52.0 |
| Tank to c2c output delay (ps) | 180 | 192 | 229 | 239 | 140 | 155 |
| Tank to clkbuf_16 output delay (ps) | 300 | 312 | 373 | 383 | 238 | 253 |
| Duty of the divider buffer (%) | 43.4 | 50.8 | 43.8 | 50.5 | 37.4 | 50.6 |
| Power at 3.2 GHz (mW) | 1.25 | 1.47 | 1.04 | 1.34 | 1.44 | 1.56 |
| Power on the divider (mW) | 1.26 | 1.35 | 1.12 | 1.26 | 1.39 | 1.42 |

Power stays well inside the plan's 4.6 mW at 3.2 GHz and 2 mW on the divider. The extra 12 to 15 ps of delay comes from the mirror's larger gate.

At ss, 1.71 V and -40 C the buffer bench now swings its own outputs by 1.94 V (3.2 GHz) and 1.92 V (divider), with 51.4 % and 51.6 % duty. It still stops with an error at that point, because the clkbuf_16 behind the buffer swings only 0.86 V into its 100 fF there, so its duty and delay have no edge to measure. That cell is a load of the bench and is not part of the buffer. At ff, 1.89 V and 105 C the bench completes, with 50.4 % duty at the clkbuf_16 output.

The divider bench (`tclsh scripts/runbench.tcl div_delay CORNER ?temp=T?`) now finds the divider delay at every point:

| Corner | Before (ps) | After (ps) | c2c stage after (ps) |
|---|---|---|---|
| ss, -40 C | not found | 1001 | 241 |
| tt | 925 | 771 | 173 |
| ss | 1111 | 985 | 230 |
| ff | 805 | 632 | 131 |
| ff, 105 C | 716 | 659 | 137 |

Note that the divider delay is shorter at every corner, so the loop model takes the new figure from this bench.

## Later

The mirror was later replaced by two resistor loads of about 2.2 kohm (c2c-output-load.md), which need no headroom. benches/c2c_op.sp now prints the drop across the load and the pair's least saturation margin over the tank and divider common modes (pair_sat_min_v, 0.34 V at tt).
