# QVCO tail gate filter

Each core's two tail mirrors take their gate through an RC low-pass from the mirror diode. A kit NMOS across each resistor, driven by tail_short, shorts it until the logic asserts lock, so the tails start and settle as fast as an unfiltered mirror and the filter is in only in Lock. The top cell makes tail_short from the logic's lock flag through a kit inverter.

| Device | Size | Purpose |
|---|---|---|
| XRf1, XRf2 | res_xhigh_po, w = 0.69, l = 168 (530 kOhm) | filter resistors, switching and coupling tail |
| XCf2 | cap_mim_m3_1, 19 x 19 um (0.73 pF) | brings the coupling tail's gate (0.75 pF) up to the switching tail's (1.51 pF) |
| XSf1, XSf2 | nfet_01v8, w = 2, l = 0.15, gate on tail_short | shorts the resistor until Lock |

The tail's own gate capacitance sets the pole of each filter, which is about 200 kHz at tt, well below the loop bandwidth of 1.5 to 3 MHz. The resistor's value follows its corner and temperature, so the pole moves with it. tail_short reaches both cores through the clocks and qvco cells.

## Cause

The bias cell's noise reaches each tail multiplied by the mirror ratio. Above the loop bandwidth nothing suppresses it, and it becomes frequency noise of the oscillator. The beta-multiplier core (Mn1, Mp3, Mn2, Mp4) and its resistor account for most of it.

## Fix

With the filter, the noise of the bias cell and of the diode is cut by about 50 at 10 MHz. What remains is the tail device's own noise and the filter resistor's thermal noise, which is why the resistor is large and the added capacitance small.

A first sizing of 200 kOhm with 2.5 pF on the switching gate and 3.2 pF on the coupling gate (about 4 pF a gate) had lower noise at 1 MHz but failed to settle. After vco_en the diode's 20 uA must charge the whole gate capacitance before the tail conducts, and at ss and -40 C the tails were still 21 % short at 1.3 us, where the search starts counting. The final sizing adds no capacitance to the switching gate. With w = 1 switches the tails were 0.39 % short at ss and -40 C, because the switch passes about 0.78 V there with little overdrive, so the switches are w = 2.

## Figures

Tail current noise at tt, with the tanks and the tail drains held at their DC point. The figures exclude the channel noise of the pair above each tail, which the hold on the drain also collects.

| Tail | Before, 1 MHz | Before, 10 MHz | After, 1 MHz | After, 10 MHz |
|---|---|---|---|---|
| switching (XT1) | 1.27 nA/√Hz | 0.59 nA/√Hz | 0.39 nA/√Hz | 0.048 nA/√Hz |
| coupling (XT2) | 0.65 nA/√Hz | 0.32 nA/√Hz | 0.22 nA/√Hz | 0.034 nA/√Hz |

The after figures come from `tclsh scripts/runbench.tcl tail_noise tt`. The before figures come from the same deck on the previous cells, with the switch source and the resistor noise sources removed (build/tail_filter/before/tail_noise). Note that ngspice treats the body of res_xhigh_po as noiseless, because the kit writes it as a voltage-dependent resistor. The deck therefore adds the body's thermal noise across each filter resistor of core I, and that noise is 0.33 nA/√Hz of the 0.39 at 1 MHz. Both decks read 2.05 mA in the switching tail at this DC point, below the 2.5 mA of the running oscillator, so the absolute figures differ from an oscillating core's.

Tail settling from en low, with the sequencer's timing (en at 0, vco_en at 1.0 us, tail_short high) and the tanks held at their DC level. The error is the worst of the four tails at 1.3 us against the operating point with everything enabled. The bias error is the worse of two bias outputs at 1.0 us.

| Corner | tail_error_pct | bias_error_pct |
|---|---|---|
| tt | 0.00049 | 0.00065 |
| ss | 0.00025 | 0.0013 |
| ss, -40 C | 0.0012 | 0.0011 |

These rows come from `signoff sim` of the bias bench at tt and ss, through a scratch configuration with the two tail_settle rows. Each run takes about 3 s of CPU. With tail_short held low, so that the switches stay open, the tails are 99.99 % short at 1.3 us at tt (`tclsh scripts/bias_settle.tcl tt tail_short=0`). A run of the deck to 10 us at tt ends 0.0002 % from the operating point, which confirms the operating point as the settled reference.

Oscillator at band 16, tt (`tclsh scripts/runbench.tcl osc_band tt`):

| Cells | f at 0.8 / 0.9 / 1.0 V (GHz) | Power | Tank peak | Tank common mode | Q lag |
|---|---|---|---|---|---|
| before | 3.31753 / 3.33165 / 3.34554 | 13.51 mW | 0.644 V | 0.893 V | -270.32° |
| after, switches closed | 3.31770 / 3.33186 / 3.34577 | 13.59 mW | 0.645 V | 0.891 V | -270.38° |
| after, switches open | 3.31509 / 3.32895 / 3.34266 | 15.10 mW | 0.685 V | 0.855 V | -270.31° |

## The switch in the benches

The benches that start the oscillator from its operating point tie tail_short high. With the filter in, the tail gates ride up as the oscillation starts, because the tail drain's average voltage moves and couples to the gate, and the 530 kOhm resistor returns them with a time constant of 0.8 us. At tt the switching tail's gate was 16 mV above the diode after 40 ns, and the oscillator ran 2.7 MHz slow with 1.6 mW more power. In the PLL the oscillator always starts with the filters shorted, so the benches with tail_short high show the state that the search, Acquire and, once settled, Lock see. The `.noise` runs of the noise bench keep it low, so that the filter is seen.

The switches first followed the sequencer's preset and opened at Acquire. The ten-cycle run of the loop bench, which stands for the start of Acquire, then had either the filters open from the oscillator's start or the pump's preset release and the switches' charge in its first cycles, so the switches now open when lock is asserted. Their charge then pulls the tails down by 0.5 % (switching) and 0.6 % (coupling), which recovers with the filter's time constant (0.2 % after 1 us, 0.08 % after 2 us, tt), from a copy of the bias deck with the switches opened at 2 us (build/tail_filter/after/preset_release). No loop run has been made with that step; it is slow against the loop bandwidth of about 2 MHz, so the loop should follow it with a small phase error.
