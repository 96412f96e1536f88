# Duty cycle through the clkbuf_16

c2c is a mirror-loaded input stage, AC-coupled into a self-biased inverter and three more inverters. Duty cycle is judged at the output of the sky130_fd_sc_hd__clkbuf_16 that it drives, with 100 fF of wire.

## What failed

The first version, with the mirror output inverted from the input and three inverters after it, gave 53.1 % at its own output and 58.4 % at the clkbuf_16 output at tt. The mirror delays only the pull-up of its output, which skews the stage by about 4 %, and the clkbuf_16 doubled the error.

With the mirror output in phase and four inverters the tt result came to 49.5 %, but ss gave 44.7 % and ff 52.1 %. At ss, 1.71 V and 105 C, the clkbuf_16 cannot swing its 100 fF load from rail to rail at 3.2 GHz. Its output runs between about 0.17 V and 1.33 V, so its duty at mid-supply follows the mean of that waveform, and a 1 % change at its input moves its output by about 8 %. At tt the factor is about 2.3 and at ff about 1.8.

## Fix

The mirror devices were halved to 3 um, which shortens the mirror delay and flattens its change across corners, and the third inverter was skewed (1.665 um NMOS, 2.67 um PMOS) to centre the result between ss and ff. The buffer bench then gave 49.2 % at tt, 49.4 % at ss and 51.6 % at ff, for both swap settings.

The 3 um mirror later stopped the buffer at ss, 1.71 V and -40 C (c2c-slow-cold.md), so it is now a low-threshold PMOS of 14 um by 0.35 um, and the third inverter's PMOS went to 2.86 um to re-centre the duty. The buffer bench now gives 50.3 % at tt, 49.1 % at ss and 51.9 % at ff with swap 0, and 50.1 %, 48.7 % and 51.6 % with swap 1.

## Margin

The margin rests on the buffer's own output staying within about 0.4 % of its tt value, because the clkbuf_16 multiplies any error there by up to 8 at ss. The bench repeats the duty at 0.40 V and 0.70 V of tank amplitude, and the worst results are 52.2 % (ff, 0.40 V) and 49.4 % (ss, 0.40 V). Mismatch has not been run. A larger driver between the buffer and the 100 fF, or a smaller wire load, would remove most of the clkbuf_16's gain on duty error.

## Later

Design review W-4 moved the judgement to clk_i and clk_q, with the 100 fF on those nets, because no design upstream can hold a margin through the clkbuf_16's gain at ss. The buffer was rebuilt for that load (c2c-output-load.md), and the clkbuf_16's output is now printed only.
