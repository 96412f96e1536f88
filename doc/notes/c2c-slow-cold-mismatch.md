# Output buffer duty at ss, 1.71 V and -40 C under mismatch

c2c is a differential pair with two resistor loads, AC-coupled into a self-biased inverter and three more inverters, and it drives clk_i or clk_q with 100 fF of wire and a sky130_fd_sc_hd__clkbuf_16 input. The duty cycle at clk_i and clk_q must lie between 47 % and 53 % at tt, ss and ff and at ss, 1.71 V and -40 C, untrimmed, for every one of 8 fixed-seed mismatch samples.

## Duty bench

The duty bench (benches/duty.sp, run by scripts/duty.tcl) runs two ngspice decks for each sample from the same file and the same header. Lines after `*@ oscillator run` go to the first deck only, lines after `*@ buffer run` to the second, and lines after `*@ both runs` to both.

1. The oscillator run holds the bias cell and the QVCO at band 16, trim code 0 and vctrl at vdd/2 for 26 ns, without the loop. The divider and its matched load sit on the tanks, with 30 fF a node for wire, phase-order and buffer inputs. The script reads each tank's common mode and single-ended peak over the last 6 ns.
2. The buffer run drives both c2c cells from 3.2 GHz sines at those levels, through 175 ohm a side, with Q a quarter period behind I and the Q buffer swapped as in the clocks block. Each output carries a clkbuf_16 input and 100 fF. The duty is read at mid-supply from 16 ns to 20 ns.

Both decks put the bias cell first, so a seed gives it the same mismatch in both runs. The script checks this at the cell's mirror gate and fails when the two runs differ by more than 1 mV. It also fails when clk_i or clk_q toggles at any period other than the tanks' one, because a chain that drops pulses can still read near 50 %.

| Figure | Meaning |
|---|---|
| i_pct, q_pct | Duty at clk_i and clk_q, judged |
| i_clkbuf_pct, q_clkbuf_pct | Duty at the clkbuf_16 outputs, printed only |
| i_delay_ps, q_delay_ps | Tank zero crossing to output rising edge |
| iq_skew_ps | q_delay_ps less i_delay_ps |
| i_c2c_ma, q_c2c_ma | Supply current of each buffer |
| tank_i_cm_v, tank_i_peak_v (and Q) | Levels taken from the oscillator run |
| i_drift_pct, q_drift_pct | Change of duty between the two halves of the read window |

A sample takes 40 to 61 s of CPU time, of which the oscillator run is about 26 s. You run one corner with `tclsh scripts/duty.tcl ss temp=-40 seed=3 dir=/tmp/x`, or the rows with `signoff sim signoff/himqo.toml duty --corner ss --at temp=-40 --schematic`. The bench's cell list must hold bias, vco_core, bank, cml_div2 and c2c.

## What failed

With the previous cell the bench gave 46.5 % (clk_i) and 45.4 % (clk_q) at ss, 1.71 V and -40 C without mismatch, against 49.8 %, 50.1 % and 49.6 % at tt, ss and ff. Design review of the plan, third round (V-5), gives 46.1 % to 47.8 % on clk_i over four seeds there, and the runs under Before and after below give 39.7 % to 48.4 %.

## Cause

At ss and -40 C the bias cell gives 13.4 uA, so the pair's tail current and swing fall to about two thirds of their tt values, and z swings about 0.84 V peak to peak around the trip point of the self-biased inverter. The standard-threshold devices of that inverter are then close to threshold at the trip point, and its output w swung only from 0.27 V to 1.32 V. The second inverter sliced that slow waveform and cut the high time of its output by about 6 %, and the third stage did not undo it. Every stage after the first was centred by its own P/N ratio, which holds only while the devices keep their overdrive. Under mismatch the duty then moves by several percent, because the slow nodes w and v do not reach the rails.

## Fix

The self-biased inverter and the second stage are now low-threshold devices (nfet_01v8_lvt at 3 um, pfet_01v8_lvt at 16 um by 0.35 um, both footed by a 6 um nfet_01v8_lvt), and the second stage is an exact replica of the first. Its trip point then follows the mean of w over corners and temperature, and both stages keep their gain at ss and -40 C, where w now swings from 0.27 V to 1.57 V without mismatch. The coupling capacitor went to 10 um by 10 um (about 215 fF) to keep z's swing against the larger PMOS gate. The driver's PMOS went from 64 um to 61 um to centre the result. No trim or calibration takes part.

Two other fixes were tried and dropped. A duty loop that fed the inverted output back into the self-bias resistor reached 47.7 % to 52.1 % at tt, ss and ff under mismatch, but at ss and -40 C it settled in 7 of 8 samples at a third of the input frequency with a duty near 50 %, because a loop on duty alone cannot tell the two apart. Larger pair loads (3.5 kohm) centred the cold corner but took the pair out of saturation at the divider's common mode at ff and 105 C, where the swing of y fell from 0.67 V to 0.28 V.

## Results

The figures come from `signoff sim CONFIG duty --corner tt,ss,ff --schematic --samples 8 -j 2` and from the same command with `--corner ss --at temp=-40`, on the schematic. CONFIG was a copy of signoff/himqo.toml whose duty bench lists bias, vco_core, bank, cml_div2 and c2c.

Duty at clk_i and clk_q (%) for each sample:

| Sample | tt, I | tt, Q | ss, I | ss, Q | ff, I | ff, Q | ss and -40 C, I | ss and -40 C, Q |
|---|---|---|---|---|---|---|---|---|
| 1 | 48.65 | 48.74 | 49.68 | 50.41 | 49.52 | 49.69 | 49.74 | 50.06 |
| 2 | 49.52 | 49.40 | 51.81 | 51.82 | 50.24 | 50.17 | 51.32 | 51.42 |
| 3 | 49.41 | 49.37 | 51.97 | 52.16 | 50.33 | 50.24 | 51.87 | 51.67 |
| 4 | 48.67 | 47.97 | 50.34 | 48.92 | 49.86 | 49.28 | 50.72 | 49.22 |
| 5 | 49.56 | 49.37 | 51.75 | 51.41 | 50.16 | 49.96 | 51.13 | 50.75 |
| 6 | 49.67 | 48.79 | 52.51 | 51.03 | 50.29 | 49.96 | 51.83 | 51.10 |
| 7 | 48.98 | 49.27 | 50.74 | 51.21 | 49.77 | 50.02 | 50.27 | 50.63 |
| 8 | 48.77 | 49.33 | 50.11 | 51.94 | 49.77 | 50.23 | 50.17 | 51.56 |

The narrowest margin is 0.49 % at ss (sample 6, clk_i at 52.51 %), and the next is 0.97 % at tt (sample 4, clk_q at 47.97 %). The other figures over the same samples:

| Figure | tt | ss | ff | ss and -40 C |
|---|---|---|---|---|
| Supply current of one buffer (mA) | 2.79 to 2.96 | 2.53 to 2.64 | 3.01 to 3.20 | 2.25 to 2.45 |
| Tank to clk_i delay (ps) | 233 to 239 | 281 to 286 | 183 to 189 | 257 to 269 |
| I/Q skew between the buffers (ps) | -2.9 to 2.2 | -2.9 to 2.4 | -2.9 to 1.2 | -3.7 to 5.8 |
| Drift of duty over the window (%) | -0.004 to 0.006 | -0.063 to 0.056 | -0.002 to 0.001 | -0.054 to 0.015 |
| CPU time a sample (s) | 41 to 53 | 40 to 49 | 49 to 61 | 40 to 48 |

Note that the narrowest margin sits at ss and 105 C, not at the cold corner, and that the clkbuf_16 output, which gates nothing, reads 50 % to 72 %.

## Before and after

These runs use `tclsh scripts/duty.tcl CORNER seed=N`, which gives the same samples as signoff, on copies of the tree that differ only in cells/c2c.sp. The previous cell is the one with 64 um in the driver's PMOS and standard devices in the first two stages.

| Seed | Corner | Duty I, before (%) | Duty Q, before (%) | Duty I, after (%) | Duty Q, after (%) | Skew, before (ps) | Skew, after (ps) |
|---|---|---|---|---|---|---|---|
| 1 | ss, -40 C | 45.25 | 46.61 | 49.75 | 50.07 | -3.16 | 5.29 |
| 2 | ss, -40 C | 44.67 | 42.52 | 51.33 | 51.42 | 8.18 | 2.76 |
| 3 | ss, -40 C | 48.44 | 45.97 | 51.88 | 51.68 | -8.84 | 0.69 |
| 4 | ss, -40 C | 39.65 | 41.02 | 50.72 | 49.23 | -7.77 | 0.36 |
| 1 | tt | 49.59 | 50.27 | 48.65 | 48.74 | -2.56 | 0.40 |
| 2 | tt | 49.54 | 48.71 | 49.52 | 49.40 | 1.94 | 0.61 |
| 3 | tt | 50.08 | 49.84 | 49.41 | 49.37 | -1.27 | -0.65 |
| 4 | tt | 49.28 | 49.09 | 48.67 | 47.97 | -0.01 | -0.13 |

The buffer's supply current at tt rose from 2.65 to 2.80 mA to 2.79 to 2.92 mA over these seeds, and from 2.72 mA to 2.84 mA without mismatch in the buffer bench (benches/c2c.sp). The increase comes from the two low-threshold stages, since the driver became smaller. The buffer on the divider went from 1.42 mA to 1.54 mA. The delay from the tank to clk_i rose from 211 ps to 235 ps at tt and fell from 270 to 306 ps to 260 to 269 ps at ss and -40 C. The buffer bench gives 48.7 % duty on the divider buffer at tt and 49.9 % at ss and -40 C, against 50.7 % and 53.4 % before, with 1.95 V and 1.97 V of swing.

## Fault

The deliberate fault c2c_driver_pullup_half (tests/faults/c2c_driver_pullup_half.patch) halves the driver's PMOS to 30.5 um. With seed 1 it gives 43.9 % at tt, 43.5 % at ss and 45.8 % at ff on clk_i, so the duty rows fail at every corner.

## Later

At ss the replica's trip point against the first stage's still moved the duty, by 2.88 % at clk_q on sample 35, which read 53.74 %. The second stage and the predriver are now AC-coupled and self-biased (c2c-duty-mismatch-ss.md).
