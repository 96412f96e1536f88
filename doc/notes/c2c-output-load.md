# CML-to-CMOS buffer driving its own output load

c2c is a differential pair with two resistor loads, AC-coupled into a self-biased inverter and three more inverters. The last inverter drives the IP's output clk_i or clk_q directly, and that net carries 100 fF of wire and the input of a sky130_fd_sc_hd__clkbuf_16. Duty cycle is judged on that net, with fixed-seed mismatch, by the duty bench (benches/duty.sp, run by scripts/duty.tcl). The clkbuf_16's own output is printed beside it and gates nothing.

## What failed

With the previous cell, whose last inverter was 3 um by 6 um and used to drive only the clkbuf_16 input, clk_i swung only from 0.05 V to 1.15 V at tt into its 100 fF, and the clkbuf_16 behind it did not toggle at all. That driver needs about a half period to slew 1.8 V into 110 fF.

Larger inverters alone (NMOS of 1.2, 3 and 9 um with twice as much PMOS) gave 44.9 % at tt and 45.5 % at ff, and at ss the bench found too few edges to measure. Delays read at each internal node, in copies of the bench, showed two causes.

The foot transistor under the self-biased inverter raises its trip point, and that trip point sets the mean of its output w. The next inverter had no foot, so it sliced w below its mean, and its output rose about 7 ps later than it fell at tt and ss. The second stage now has its own always-on foot in the same proportion as the first, so both trip alike at every corner.

Node v, between the second and third stages, then reached only 0.2 V at ss, because the footed pull-down was small against the third stage's gate. Where a node does not reach its rails the next stage's delay follows the node's level, which moves with corner and mismatch. The self-biased stage and the second stage were made 1.5 times wider, and the second stage's PMOS was set to four times its NMOS, after which the nominal duty at tt, ss and ff fell within 0.5 % of each other. The last stage's PMOS centres the result.

The mirror load of the input pair was replaced by two equal resistors. They need no headroom, so the ss, 1.71 V, -40 C case no longer depends on a low-threshold mirror (c2c-slow-cold.md), and both sides of the pair see the same load.

## Settling

The Q buffer starts from an operating point with its inputs apart, so the AC-coupled node drifts while the 21 kohm feedback resistor recharges the coupling capacitor. At ss the duty settles to within 0.05 % by about 12 ns, so the bench reads it from 12 ns to 16 ns and prints the change between the two halves of that window (i_drift_pct and q_drift_pct, at most 0.02 %).

## Results

The figures below come from `signoff sim signoff/himqo.toml duty`, eight fixed-seed mismatch samples at each corner, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at clk_i, samples (%) | 49.07 to 50.60 | 48.76 to 51.32 | 48.97 to 49.95 |
| Duty at clk_q, samples (%) | 49.40 to 50.19 | 49.58 to 50.96 | 49.40 to 50.00 |
| Duty at the clkbuf_16 output, I (%) | 55.9 to 58.7 | 54.5 to 60.3 | 56.8 to 58.5 |
| Swing of the clkbuf_16 output, I (V) | 1.98 to 2.00 | 1.89 to 1.91 | 2.05 to 2.07 |
| Supply current of one buffer (mA) | 2.70 to 2.79 | 2.50 to 2.56 | 2.80 to 2.90 |

The bench leaves the clkbuf_16's output unloaded, and there it reads 54 to 60 % at every corner, with its widest spread at ss. That cell belongs to the user's side of the output and is not judged.

Without mismatch the bench gives 49.8 %, 50.2 % and 49.6 % at clk_i and 49.6 %, 49.9 % and 49.5 % at clk_q at tt, ss and ff. Each run takes about 7.5 s of CPU time.

Outside the rows, with the tank values of ss and ff, the bench gives 47.4 % (clk_i) and 47.0 % (clk_q) at ss, 1.71 V and -40 C, and 51.2 % and 51.1 % at ff, 1.71 V and 105 C. Note that the cold slow case has little margin left, and it has not been run under mismatch.

## Buffer and divider benches

The buffer bench (benches/c2c.sp) now puts its 100 fF on the buffer's output beside the clkbuf_16 input. At tt it gives these figures, before with the previous cell and its 100 fF behind the clkbuf_16:

| Figure | Before | After |
|---|---|---|
| Duty at the buffer output (%) | 49.2 | 49.9 |
| Duty of the divider buffer (%) | 50.8 | 50.7 |
| Tank to buffer output delay (ps) | 192 | 210 |
| Supply current at 3.2 GHz (mA) | 0.82 | 2.72 |
| Supply current on the divider (mA) | 0.75 | 1.42 |
| Power at 3.2 GHz (mW) | 1.47 | 4.89 |
| Power on the divider (mW) | 1.35 | 2.55 |

Most of the increase charges the 100 fF wire, the clkbuf_16 input and the driver's own gate and drain. Note that both powers are above the plan's 4.6 mW and 2 mW.

At ss, 1.71 V and -40 C the buffer bench now completes. The buffer output swings 1.89 V with 48.3 % duty, and the divider buffer gives 53.4 %.

The divider bench (benches/div_delay.sp) gives 801 ps at tt against 771 ps with the previous cell, and 1052 ps at ss, 1.71 V and -40 C, where the count is still correct. The loop model takes the new delay from that bench.

## Later

The duty bench now takes the tank levels from an oscillator run of the same sample and biases the buffers from the bias cell, and it reads the duty from 16 ns to 20 ns. The self-biased inverter and the second stage became low-threshold replicas of each other to hold the duty at ss, 1.71 V and -40 C under mismatch (c2c-slow-cold-mismatch.md), so the figures above describe the previous cell.
