# HIMQO datasheet

HIMQO multiplies a 100 MHz reference by 32 and delivers 3.2 GHz clocks at 0°
(clk_i) and 90° (clk_q). Every figure on this page comes from a schematic
simulation in ngspice with the kit's models, junction areas and estimated wire
loads, unless it says model. No layout is extracted yet. Each figure names the
bench that made it: `tclsh scripts/runbench.tcl BENCH CORNER` or the sign-off
bench `loop`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, resistors and
capacitors high) and ff (1.89 V, -40 °C, low).

## Pins of the PLL (himqo)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| en | in | enables the bias and every block |
| ref | in | 100 MHz reference, CMOS |
| clk_i, clk_q | out | 3.2 GHz clocks, each for a sky130_fd_sc_hd__clkbuf_16 and 100 fF of wire |
| rst_n | in | holds the divider until the oscillator runs |
| b0..b4 | in | band code (b4 is the MSB) |
| ti0..ti4, tq0..tq4 | in | trim units on the I and Q banks (16 + t and 16 - t) |
| icp0..icp2 | in | pump current, (3 + code) × 50 µA |
| preset | in | joins vctrl to vmid and keeps the pump's currents off vctrl |
| swap | in | selects the crossed input pair of the Q buffer |
| fb, ph0..ph3 | out | 100 MHz feedback and the Johnson phase, for the logic |
| q_lags | out | 1 when Q lags I |
| vlo, vhi | out | vctrl within 50 mV of the pump window's edges |
| vctrl | analog | control voltage, for test |

The control logic that drives the codes is not built yet. Its description is
in [the logic page](logic.md).

## Loop

The loop is integer-N with a divide ratio of 32 (CML ÷2, TSPC ÷2, Johnson
÷8), a tri-state PFD, a current-steering pump and a passive filter (R1 12 kΩ,
C1 35 pF, C2 0.1 pF, plus the varactors on vctrl). The figures below come from
the sign-off bench `loop` in the CI run recorded in the README. Settling
figures come from its settling run, whose oscillator and divider are
behavioural and fitted to the measured Kvco, frequency and vctrl capacitance.
Power, phase and duty come from its ten reference cycles of the whole PLL on
transistors.

| Figure (bench loop) | tt | ff |
|---|---|---|
| Preset band | 16 | 11 |
| Kvco at the lock vctrl (MHz/V) | 140.7 | 79.5 |
| Capacitance on vctrl (pF) | 0.79 | 0.89 |
| Icp at code 3 (µA) | 295 | 367 |
| Bandwidth and margin, linear estimate (model) | 2.42 MHz, 72.1° | 1.72 MHz, 70.5° |
| Settling from a 0.5 ns phase error (µs) | 0.81 | 0.96 |
| Static phase error (ps) | -28.9 | -12.2 |
| Supply power in lock (mW) | 24.16 | 26.47 |
| Q lag at the clkbuf_16 outputs | 90.13° | 90.43° |
| Duty at the clkbuf_16 outputs, I / Q (%) | 48.76 / 48.78 | 50.77 / 50.80 |

At ss Kvco at vmid is -11.5 MHz/V and the loop cannot lock (see the
oscillator below). The static phase error comes mostly from the net charge of
the pump's overlap pulse (about +12 fC at tt in the pump_transient bench).

## Blocks

### Bias (bias)

A constant-gm reference with start-up, 8.4 kΩ res_high_po, sources eleven
20 µA outputs through cascoded PMOS mirrors. vmid, vvar (13/16 of VDD) and
vpump (VDD/4) come from a 200 kΩ res_high_po string.

| Figure (bench bias) | tt | ss | ff |
|---|---|---|---|
| Output current (µA) | 19.95 | 20.33 | 19.61 |
| Start from en to 95 % (ns) | 105 | 142 | 76 |
| Supply power (mW) | 0.464 | 0.443 | 0.486 |

The plan's budget is 0.4 mW. Eleven outputs of 20 µA alone take 0.40 mW, so
the block is 0.06 mW over. Outside the three corners the current moves from
0.67 times nominal (ss, -40 °C) to 1.45 times (ff, 1.71 V, 105 °C), because
the constant-gm current goes as 1/(mobility × R²).

### Loop filter (lpf)

| Figure (bench lpf) | tt | ss | ff |
|---|---|---|---|
| R1 (kΩ) | 12.00 | 14.18 | 10.03 |
| C1 (pF) | 35.01 | 39.09 | 31.11 |
| C2 (pF) | 0.103 | 0.119 | 0.089 |

### CML divide-by-2 (cml_div2)

| Figure (bench cml_div2) | tt | ss | ff |
|---|---|---|---|
| Power (mW) | 2.21 | 2.12 | 2.26 |
| Output swing, differential peak to peak (V) | 1.41 | 1.58 | 1.24 |
| Divides from 1.0 to 6.5 GHz | yes | yes | yes |

Each clock input loads its tank by about 37 fF.

### CML-to-CMOS buffer (c2c)

| Figure (bench c2c) | tt | ss | ff |
|---|---|---|---|
| Duty at the clkbuf_16 output, swap 0 (%) | 49.2 | 49.4 | 51.6 |
| Duty at the clkbuf_16 output, swap 1 (%) | 49.2 | 49.4 | 51.5 |
| Delay, buffer and clkbuf_16 (ps) | 180 + 120 | 229 + 145 | 140 + 98 |
| Power at 3.2 GHz (mW) | 1.25 | 1.04 | 1.44 |

At ss the clkbuf_16 cannot swing its 100 fF rail to rail at 3.2 GHz, so it
multiplies a duty error at its input by about 8. The margin at ss rests on a
skew of about 0.4 %, and mismatch has not been run.

### Phase-order detector (qorder)

Two CML flip-flops, I sampling Q and Q sampling I. q_lags reads 1 with Q
lagging by 90° and 0 with Q leading at tt, ss and ff (bench qorder). It draws
1.05 mW at tt and loads each tank by about 12 fF.

### TSPC divide-by-2 (tspc_div2)

Divides by 2 from 1.35 to 1.95 GHz at tt, ss and ff (bench tspc_div2), with
84 µW at 1.6 GHz and tt.

### Johnson divide-by-8 (div8)

Four sky130_fd_sc_hd__dfrtp_1 with the feedback D0 = ~Q3 & (Q0 | ~Q2).
Divides by 8 at 800 MHz at every corner with one bit changing per edge. From
each of the eight illegal states it reaches the legal cycle within 5 clock
edges at tt, ss and ff (bench div8).

### Phase-frequency detector (pfd)

Two sky130_fd_sc_hd__dfrtp_1 with a reset through a kit delay gate, driving
the pump's switch gates (bench pfd, loaded by the pump and filter).

| Figure (bench pfd) | tt | ss | ff |
|---|---|---|---|
| Reset delay (ps) | 260 | 371 | 189 |
| Shortest UP pulse in lock (ps) | 708 | 933 | 591 |
| Worst true to complement skew (ps) | 3.1 | 8.1 | 7.8 |
| Gain near zero phase error, relative | 1.03 | 1.07 | 1.04 |

### Charge pump (pump)

Current steering with a replica amplifier of complementary low-threshold
input pairs, a preset follower and the vlo and vhi comparators. Icp is
VDD/4 across an 18 kΩ res_high_po of R1's width, so Icp·R1 follows VDD.

| Figure (benches pump and pump_transient) | tt | ss | ff |
|---|---|---|---|
| Icp at code 3, vmid (µA) | 298 | 239 | 374 |
| Icp·R1 at code 3 (V) | 3.57 | 3.39 | 3.75 |
| UP/DN mismatch, worst over 0.45 V to VDD - 0.45 V (%) | 0.066 | 0.049 | 0.084 |
| vlo / vhi threshold (V) | 0.499 / 1.295 | 0.474 / 1.234 | 0.524 / 1.356 |
| vctrl error 0.2 µs after preset, worst (mV) | 2.5 | 2.7 | 3.1 |
| Net charge of a 0.3 ns overlap pulse (fC) | +11.6 | +5.5 | +12.2 |

Once, outside CI, at ff, 1.71 V, 105 °C the mismatch was 0.78 % and at ss,
1.71 V, -40 °C 0.018 %.

### Oscillator (vco_core, bank, qvco)

Each core has a PMOS low-threshold cross-coupled pair, an NMOS
cross-coupled pair on a 2.5 mA tail and an NMOS coupling pair on its own
1.25 mA tail. Core I is driven by the Q tank and core Q by the inverted I
tank, which starts and holds the mode with Q lagging. The varactor
(cap_var_lvt) is coupled to each tank node by a 1 pF MIM and biased from vvar
through 4.5 kΩ, with its well on vctrl. A set band bit removes its MIM
capacitor, so band 0 is the lowest frequency. Each coil is a pi model of
2 nH differential with Q = 11 at 3.2 GHz and an open centre tap.

| Figure at tt (bench) | Value |
|---|---|
| Frequency, band 15, vctrl 0.9 V, 40 fF loads (osc) | 3.207 GHz |
| Frequency, band 16, vctrl 0.9 V, real loads (osc_loaded) | 3.205 GHz |
| Q lag (osc) | 89.8° |
| Tank common mode (osc) | 0.91 V |
| Swing, differential peak (osc) | 1.07 V |
| Supply power of the QVCO (osc) | 13.6 mW |
| Kvco at vmid, band 15 (osc_tune) | 123 MHz/V |
| Capacitance on vctrl, both cores (osc_vcap) | 0.93 pF |
| Band step at vmid (osc_tune) | about 20 MHz |
| Varactor span of one band, 0.45 to 1.35 V (osc_tune) | about 75 MHz |
| I/Q phase step of one trim code (osc) | 0.44° |

| Coverage (bench osc_cover) | tt | ss | ff |
|---|---|---|---|
| f_low, band 0 at 0.45 V (GHz) | 2.909 | 2.801 | 3.035 |
| f_high, band 31 at 1.35 V (GHz) | 3.591 | 3.462 | 3.683 |
| Least overlap of adjacent bands (MHz) | 45 | 12 | 44 |
| Kvco at VDD/2 (MHz/V) | 123 | -8 | 114 |

At ss, 1.71 V and -40 °C the oscillator starts with Q lagging, with 1.40 V
swing and f_high = 3.485 GHz (bench osc_cover, run once). Coverage was read
in the Q-lagging mode. The Q-leading mode was run once at tt, where it ran at
3.087 GHz with unequal swings, and not at ss or ff.

Kvco at vmid collapses at ss because the kit moves the varactor's C(V) by
+0.112 V there, while vvar - vmid moves the other way. This misses the 100 to
150 MHz/V that the loop needs and is not fixed, so the loop cannot lock at ss
yet.

The bank is a schematic with estimated wire loads. It will be drawn and
extracted for capacitance, and because that extraction leaves out plate, via
and wire resistance, the extracted netlist will carry calculated wire and via
resistance. The bank's Q bench (at least 30 with every bit on) and both tanks
of the loop will use that netlist.

The kit's varactor model overflows a cosh when a Newton step overshoots, and
aborts the transient. Decks that hold the QVCO use a largest step of 3 to
5 ps (the oscillator benches 3 ps, the loop bench 4 ps).
