# Output buffer duty under mismatch at ss

c2c drives clk_i or clk_q with 100 fF of wire and a sky130_fd_sc_hd__clkbuf_16 input. The specification holds the duty there within 50 ± 3 % under fixed-seed mismatch, untrimmed. The rows duty_i and duty_q run 8 samples at tt, ss and ff; duty_i_ss_40 and duty_q_ss_40 run 40 at ss.

## What failed

With the previous cell, the duty bench (`tclsh scripts/duty.tcl ss seed=35`) read 53.74 % at clk_q for sample 35 at ss, against at most 53 %, and 50.09 % at clk_i. The clean-clone CI run of 8781a69, with samples 1 to 8, reached 52.74 % at ss.

## Cause

In the previous cell the first self-biased inverter set z, and so the mean of its output w, at its own trip point. The second inverter, a replica of the first, sliced w at its own trip point. w is slow, a sine-like wave at 3.2 GHz, so the difference between the two trip points moved the time at which the second stage switched. The low-threshold devices that set those trip points have large threshold mismatch in the kit's models (5.456 mV·µm for nfet_01v8_lvt and 10.89 mV·µm for pfet_01v8_lvt, against 3.356 and 5.856 mV·µm for the standard devices).

Copies of the cell with one group's mismatch switched off (its devices given a large mult, which divides only the kit's mismatch term and leaves every draw where it was) split sample 35's 2.88 % at clk_q above the value with the cell's own mismatch off:

| Mismatch off in | clk_q (%) |
|---|---|
| none | 53.74 |
| the whole cell | 50.86 |
| the input pair, its loads and tail | 53.65 |
| the first self-biased stage | 52.68 |
| the second stage | 51.73 |
| the third stage | 53.79 |
| the driver | 53.82 |

## Attempts

1. **Larger trip-point devices.** NMOS of both stages at 6 by 0.3 µm and their feet at 12 by 0.3 µm (four times the area): sample 35 still read 2.3 % above its nominal value at clk_q, and the nominal duty fell to 46.3 to 47.7 % over the corners. The same with both PMOS at 22.6 by 0.5 µm read 39.3 % at ss without mismatch, and the bench could not measure the duty at ss and -40 C or on samples 35 and 36. Dropped.
2. **The second stage AC-coupled and self-biased.** Sample 35 moved to within 0.6 % of nominal, but the predriver, of standard devices, sliced the second stage's output v away from v's mean, which sat 0.1 V above mid-supply at ss, and the nominal duty read 51.2 % at tt and 55.3 % at ss. Kept as a step.
3. **The predriver AC-coupled and self-biased as well.** With 21 kohm feedback resistors the duty still drifted by 0.89 % over the read window at ss; with 11 kohm it settled (at most 0.06 %), and the nominal duty read 48.5 % at tt and ss, 49.4 % at ff and 47.0 % at ss and -40 C. The driver's PMOS at 78 µm, with the predriver's at 20.3 µm, centred it.

## Fix

The second stage and the predriver are each AC-coupled from the stage before (215 fF and 175 fF) and self-biased through 11 kohm, so each slices its input at that input's own mean. The driver's PMOS went from 61 to 78 µm and the predriver's from 24 to 20.3 µm to centre the duty. The second stage's foot now takes en, and the predriver has a foot and a small pull-up on en, so a disabled buffer draws no crossbar current and its output rests low (0.008 µA at tt, bench c2c).

## Results

`signoff sim signoff/himqo.toml duty -j 8`, schematic with the extracted bank in the oscillator run:

| Figure | tt (8) | ss (40) | ff (8) | ss, -40 C (8) |
|---|---|---|---|---|
| Duty at clk_i (%) | 50.45 to 50.67 | 50.97 to 51.88 | 50.78 to 50.93 | 48.98 to 49.43 |
| Duty at clk_q (%) | 50.01 to 50.57 | 50.67 to 51.85 | 50.50 to 50.83 | 48.57 to 49.26 |
| Supply current of one buffer (mA) | 2.83 to 2.98 | 2.44 to 2.58 | 3.18 to 3.34 | 2.19 to 2.40 |

Sample 35 at ss reads 51.30 % at clk_i and 51.54 % at clk_q with `tclsh scripts/duty.tcl`. The bench c2c at tt gives 5.18 mW for one output buffer and 3.11 mW for the divider's buffer.

The deliberate fault c2c_driver_pullup_half, which halves the driver's PMOS, reads 43.4 % at clk_i for sample 1 at ss and -40 C.
