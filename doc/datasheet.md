# HIMQO datasheet

HIMQO multiplies a 100 MHz reference by 32 and delivers 3.2 GHz clocks at 0°
(clk_i) and 90° (clk_q). Each figure on this page says where it comes from:
schematic (ngspice on the cells with the kit's models, junction areas and
estimated wire loads), behavioural (the loop bench's settling run, whose
oscillator and divider are behavioural and fitted to the transistor benches)
or model (the Python loop model fed with the block benches' figures). The
tank bank is drawn and extracted, and every bench of `signoff/himqo.toml`
simulates its extracted netlist in both tanks; the other blocks are
schematics. Each figure names the bench that made it:
`tclsh scripts/runbench.tcl BENCH CORNER` or the sign-off benches `tuning`,
`blocks` and `loop`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, resistors and
capacitors high) and ff (1.89 V, -40 °C, low).

## Pins of the PLL (himqo)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| en | in | enables the bias and every block |
| ref | in | 100 MHz reference, CMOS |
| clk_i, clk_q | out | 3.2 GHz clocks, each for a sky130_fd_sc_hd__clkbuf_16 and 100 fF of wire |
| rst_n | in | holds the divider until the oscillator runs |
| lock | in | the logic's lock output; while it is low, the tail and pump bias filters are shorted |
| b0..b4 | in | band code (b4 is the MSB) |
| ti0..ti5, tq0..tq5 | in | trim bits of the I and Q banks: a code t > 0 sets t on ti, a code t < 0 sets -t on tq (bit 0 least significant) |
| icp0..icp2 | in | pump current, (3 + code) × 50 µA |
| preset | in | joins vctrl to vmid and keeps the pump's currents off vctrl |
| swap | in | selects the crossed input pair of the Q buffer |
| fb, ph0..ph3 | out | 100 MHz feedback and the Johnson phase, for the logic |
| q_lags | out | 1 when Q lags I |
| vlo, vhi | out | vctrl within 50 mV of the pump window's edges |
| vctrl | analog | control voltage, for test |

The control logic that drives the codes is described in
[the logic page](logic.md). In the loop benches kit inverters drive the codes
that the band search on transistors chose.

## Loop

The loop is integer-N with a divide ratio of 32 (CML ÷2, TSPC ÷2, Johnson
÷8), a tri-state PFD, a current-steering pump and a passive filter (R1 12 kΩ,
C1 35 pF, C2 0.1 pF, plus the varactors on vctrl). The sign-off benches
`blocks` and `loop` judge it at tt, ss and ff; their figures at each corner,
from the CI run recorded there, are in the README's results. The bandwidth,
phase margin, lock time and reference spur come from the loop model
([the model page](model.md)) fed with the block benches' figures at the same
corner. Settling and static phase error come from the loop bench's settling
run (behavioural oscillator and divider fitted to the transistor benches),
and power, I/Q phase, duty and the divide count from its ten reference cycles
on transistors (schematic).

The static phase error (-30.3 ps at tt in the loop bench's settling run, clean-clone
CI run of 7eb4976) is set by
charge that the pump injects and shares at its switch edges, about 5 fC a
cycle with aligned edges, which the loop cancels by holding DN about 33 ps
longer than UP. The pump's current mismatch accounts for about 1 fC of it
(doc/notes/pump-static-phase.md, bench spur).

## Blocks

### Bias (bias)

A constant-gm reference with start-up, 8.4 kΩ res_high_po, sources eleven
20 µA outputs through cascoded PMOS mirrors. vmid and vpump (VDD/4) come from
a 200 kΩ res_high_po string. vvar (0.672 of VDD) comes from its own
36.6 kΩ string and carries 40 pF of MIM, so the varactors' start-up charge
moves it by about 4 mV at tt, and the oscillator's frequency is within 1 MHz
of its final value 28 ns after the start at tt (bench vvar_settle, schematic).

| Figure (bench bias) | tt | ss | ff |
|---|---|---|---|
| Output current (µA) | 19.95 | 20.33 | 19.61 |
| Start from en to 95 % (ns) | 105 | 142 | 76 |
| Supply power (mW) | 0.464 | 0.443 | 0.486 |

These rows were read before the varactor bias string was added, which adds
about 0.1 mW (0.551 mW at tt, bench bias). The plan's budget is 0.4 mW.
Eleven outputs of 20 µA alone take 0.40 mW, so the block is over it. Outside the three corners the current moves from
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

The buffer is a differential pair with resistor loads, whose y side is
AC-coupled into a self-biased inverter; a second self-biased inverter and the
predriver are each AC-coupled to the stage before, and the driver takes clk_i
or clk_q with its 100 fF of wire and a clkbuf_16 input. Each AC-coupled stage
slices its input at that input's own mean, so no stage's trip point, which
mismatch moves, sets the duty. Duty cycle is judged at clk_i and clk_q by the
duty bench (`signoff sim signoff/himqo.toml duty`, schematic with the
extracted bank in the oscillator run), under 8 fixed-seed mismatch samples at
tt, ss and ff and at ss, 1.71 V, -40 °C, and under 40 at ss.

| Figure (bench duty, schematic, clean-clone CI run of 7eb4976) | tt (8) | ss (40) | ff (8) | ss, -40 °C (8) |
|---|---|---|---|---|
| Duty at clk_i (%) | 50.45 to 50.67 | 50.97 to 51.88 | 50.78 to 50.93 | 48.98 to 49.43 |
| Duty at clk_q (%) | 50.01 to 50.57 | 50.67 to 51.85 | 50.50 to 50.83 | 48.57 to 49.26 |
| Duty of clk_i less that of clk_q (%, absolute) | 0.00 to 0.44 | 0.01 to 0.83 | 0.00 to 0.29 | 0.03 to 0.41 |
| Duty at the clkbuf_16 output, ungated (%) | 57.6 to 61.0 | 55.7 to 66.8 | 58.5 to 60.6 | 66.2 to 72.5 |
| Supply current of one buffer (mA) | 2.83 to 2.98 | 2.44 to 2.58 | 3.18 to 3.34 | 2.19 to 2.40 |
| Tank to clk_i delay (ps) | 229 to 231 | 277 to 281 | 178 to 180 | 261 to 267 |

One 3.2 GHz buffer draws 5.18 mW at tt with its load, and the divider's
buffer 3.11 mW (bench c2c at tt, schematic). At ss, 1.71 V, -40 °C the buffer
swings 1.85 V at clk_i with 49.3 % duty and no mismatch (bench c2c, schematic).
The duty bench reads from 16 ns to 20 ns after the clock starts, and over that
window the duty moves by at most 0.06 % in any sample.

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
The output groups' gates sit behind an RC low-pass each (4.8 MΩ of
res_xhigh_po and about 20 pF of MOS gate, a pole near 1.7 kHz at tt), which
keeps the reference loop's and replica's noise out of the loop's band; a
switch driven by tail_short shorts each resistor until Lock
(doc/notes/noise-pump-bias.md).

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

Driven by the PFD through kit inverters with fb 2 ns late and 2 ns early
(bench pump_icp, schematic), Icp at code 3 is 290.7 µA at tt, 233.5 µA at ss
and 365.6 µA at ff, and UP/DN differ by 0.49 %, 0.58 % and -0.37 %. The
loop bench of the first loop printed 1.87 % at tt because it measured UP and
DN in separate windows while a long one-sided drive pulled the dummy node
away from vctrl; that figure is not a property of the pump
(doc/notes/pump-static-phase.md).

### Oscillator (vco_core, bank, qvco)

Each core has a PMOS low-threshold cross-coupled pair, an NMOS
cross-coupled pair on a 2.5 mA tail and an NMOS coupling pair on its own
1.25 mA tail. Core I is driven by the Q tank and core Q by the inverted I
tank, and each coupling gate has 280 Ω in series, whose lag makes the mode
with Q lagging the only one that holds (doc/notes/qvco-leading-mode.md). The
varactor (cap_var_lvt, w = 8.4 µm, l = 0.25 µm, vm = 22) is coupled to each
tank node by a 1 pF MIM and biased from vvar through 4.5 kΩ, with its well on
vctrl. The short fingers keep its series resistance and its temperature term
low, and vvar at 0.672 of VDD puts the sides of the ss and ff gain curves,
whose C(V) the kit moves by ±0.112 V, at the two ends of the lock window
(doc/notes/qvco-kvco-corners.md). A set band bit removes its MIM
capacitor, so band 0 is the lowest frequency. Each coil is a pi model of
2 nH differential with Q = 11 at 3.2 GHz and an open centre tap.

| Kvco over the lock window, Q lagging (bench osc_window, schematic) | Band | vmid - 0.1 V | vmid | vmid + 0.1 V |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 16 | 124.5 | 126.8 | 123.3 MHz/V |
| ss, 1.71 V, 105 °C | 21 | 126.1 | 116.5 | 102.6 MHz/V |
| ff, 1.89 V, -40 °C | 10 | 103.1 | 123.7 | 131.6 MHz/V |
| ss, 1.71 V, -40 °C | 20 | 129.9 | 124.6 | 112.7 MHz/V |
| ff, 1.71 V, 105 °C | 10 | 126.8 | 145.5 | 147.7 MHz/V |

osc_window searches the band at vmid as the logic does and reads the
frequency at vmid - 0.15, - 0.05, + 0.05 and + 0.15 V, 10 cycles from 40 ns
after the start, with 40 fF on each tank node. Each neighbouring pair gives
one gain, so the table covers every vctrl where the loop can lock after the
search (bands lie about 19 MHz apart). The margins are 2.6 % at the low end
(ss at vmid + 0.1 V) and 1.5 % at the high end (ff, 1.71 V, 105 °C).

| Figure at tt (bench, schematic cells with the extracted bank) | Value |
|---|---|
| Frequency, band 16, vctrl 0.9 V (osc) | 3.206 GHz |
| Q lag (osc) | 90.5° |
| Swing, differential peak (osc) | 1.24 V |
| Supply power of the QVCO (osc) | 13.5 mW |

| Figure at tt (bench, schematic, run with the five-bit trim before the present one) | Value |
|---|---|
| Tank Q at 3.20 GHz with the varactor branch, without it (tank_q) | 8.6, 10.5 |
| Frequency within 1 MHz of its final value after the start (vvar_settle) | 28 ns (14 ns at ss, 28 ns at ff) |

The osc run with the present bank also read the frequency within 1 MHz of its
final value 27 ns after the start.

Coverage (osc_low, osc_high, osc_overlap and osc_high_ss_cold) is judged by
the tuning bench in both quadrature modes; its figures are in the README. A
start towards the Q-leading mode falls into the Q-lagging mode within 20 ns
at every corner run (bench osc_mode), so the Q-leading sweep holds no band.

### I/Q phase error and trim

The IP has no I/Q detector. The PHY measures the I/Q error between the rising
edges of clk_i and clk_q in its training, at the temperature of use, and writes
the trim code t (-63 to +63) that cancels it into the trim register (0x2) with
forced trim set. A code found at one temperature does not hold at another.
A positive code adds t trim cells to each node of tank I, a negative one -t cells to tank Q, and each cell adds
about 0.25 fF a node. A code step moves the I/Q phase by at most 0.41° at ff,
where the oscillator is most sensitive to its tanks' mismatch.

| Figure (trim bench, extracted bank in both tanks, no mismatch, schematic, clean-clone CI run of 7eb4976) | tt | ss | ff |
|---|---|---|---|
| Band nearest 3.2 GHz at vctrl = VDD/2 | 16 | 22 | 9 |
| Sensitivity S, I/Q phase over dC/C of tank I | 49.0 rad | 25.0 rad | 70.5 rad |
| I-Q capacitance at code ±63, in % of the tank capacitance a node | 0.668 % | 0.672 % | 0.625 % |
| Smaller I/Q phase change at code +63 or -63 | 16.3° | 8.9° | 18.6° |
| Largest step between adjacent codes | 0.30° | 0.16° | 0.41° |
| Code order | monotonic | monotonic | monotonic |
| Largest voltage on a core varactor, a trim varactor (kit: 2.071 V) | 0.85 V, 1.37 V | 0.79 V, 1.34 V | 0.85 V, 1.40 V |
| Largest voltage between two terminals of a band switch (kit: 1.95 V) | 1.82 V | 1.73 V | 1.90 V |
| The same on an open switch, its nodes held near 1 V | 1.54 V | 1.40 V | 1.65 V |

| Figure (bench quadrature, 8 samples, extracted bank in both tanks, schematic, clean-clone CI run of 7eb4976) | tt | ss |
|---|---|---|
| Error between the rising edges of clk_i and clk_q before trim | 0.66 to 7.35° | 0.76 to 2.96° |
| Error between the rising edges after the trim search (at most 1.5°) | 0.011 to 0.258° | 0.006 to 0.253° |

The bench's search takes code 0, one probe and the code that the slope
predicts, as a PHY's training might, and keeps the best of the three.

The falling edges also move by the difference between the duty cycles of clk_i
and clk_q, 3.6° for each 1 % of difference, which the trim does not cancel. Over
the duty bench's samples that difference reaches 0.83 % at ss, or 3.0° (table
under CML-to-CMOS buffer).

### Tank bank (bank, drawn)

The bank of one tank is drawn by `layout/bank.tcl` with the kit's device
generators and hand-placed wiring, and both tanks of every `himqo` bench use
its extracted netlist. It holds the fixed MIM (13.8 µm a side), five binary
MIM pairs (18 to 288 µm² a side) with their NMOS switches, bias resistors,
pull-downs and gate drivers (an open switch's nodes are held near 1 V by an
NMOS follower on the band bit, so that the tank swing keeps it within the
kit's 1.95 V), and the six-bit trim of each side: 63 trim cells,
each a series MIM unit, a shunt MIM unit and two cap_var_lvt fingers, with a
bias resistor of 25 µm of res_high_po for each cell of a bit to a back-node
level at VDD/3. The p half mirrors the n half about the differential axis.
`make layout` extracts it with the resistance of every wire and via but vss
(Magic's own resistance step) and reduces the network
(doc/notes/bank-extraction.md). `signoff/bank.toml` judges the bank alone on
that netlist with every switch finger and resistor bar; the tanks use the same
netlist with each switch's fingers merged and the inner bars of each bias
resistor joined (doc/notes/bank-trim-bias.md).

| Figure (`signoff run signoff/bank.toml`, extracted layout) | tt | ss | ff |
|---|---|---|---|
| bank_q, differential Q at 3.2 GHz, band 0, trim code 0 (at least 30) | 46.8 | 34.1 | 69.1 |
| Differential capacitance at 3.2 GHz, band 0 | 1161 fF | 1309 fF | 1024 fF |

| Figure (extracted layout, benches/trim_bank.sp at band 16, a tank node) | tt | ss | ff |
|---|---|---|---|
| Mean trim step | 0.262 fF | 0.263 fF | 0.245 fF |
| Largest step between adjacent codes | 0.266 fF | 0.265 fF | 0.251 fF |
| Trim range over 63 codes | 16.5 fF | 16.6 fF | 15.4 fF |

| Figure (extracted layout, tt) | Value |
|---|---|
| Area | 44834 µm² |
| Wiring capacitance (pex) | 1474 fF |
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 252 licon.16 markers, one on each trim varactor gate, a fault of the kit deck that `make bank-drc` judges apart (doc/notes/bank-varactor-drc.md) |
| LVS | match, 346 devices and 15 ports |

`doc/plots/bank_layout.png` shows the layout (made by
`scripts/plot_layout.py`).

The kit's varactor model overflows a cosh when a Newton step overshoots, and
aborts the transient. Decks that hold the QVCO use a largest step of 3 to
6 ps (the oscillator benches 3 ps, the band sweep 6 ps, the loop bench 4 ps
and the whole loop 5 ps). No overflow was seen with the 0.25 µm fingers.
