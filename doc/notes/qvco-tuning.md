# QVCO tuning and start-up

The QVCO is two split-source cores (vco_core), two banks (bank) and two pi-model coils, joined in qvco. Core I's coupling pair is driven by the Q tank and core Q's by the inverted I tank, each gate through 280 Ohm, and the oscillator then runs with Q lagging I, its only stable mode (qvco-leading-mode.md). Each varactor (cap_var_lvt, w = 8.4 um, l = 0.25 um, vm = 22) is coupled to its tank node by a 1 pF MIM. Its gate is biased from vvar through 4.5 kOhm and its well sits on vctrl. vvar is 0.672 of VDD from the bias block's own varactor string, decoupled by 40 pF.

Every oscillator bench instantiates the bias cell and runs on its currents and vvar, drives the codes and the enable from kit inverters and holds vctrl through 1 kOhm of kit resistor and a small MIM. Except in osc_loaded.sp, 40 fF on each tank node stands in for the dividers, buffers and phase-order detector. A run starts from the operating point, as the PLL decks do, and the oscillator is kicked at t = 0.

## Operating point at tt

| Quantity | Value | Bench |
|---|---|---|
| Band 16 at vmid, 40 fF loads | 3.194 GHz | osc.sp |
| Q lag | 90.0 degrees | osc.sp |
| Differential swing | 1.27 V peak on both tanks | osc.sp |
| Tank common mode | 0.90 V | osc.sp |
| Oscillator supply | 7.46 mA (13.4 mW) | osc.sp |
| vctrl capacitance, both cores | 0.86 pF | osc_vcap.sp |

Each figure comes from `tclsh scripts/runbench.tcl BENCH tt`. The vctrl capacitance was read before the coupling gate resistors were added. osc_loaded.sp, with the real loads in place of the 40 fF, has not been run on these cells.

## Tuning curve at tt

Frequencies in GHz from scripts/tuning_table.tcl (tests/cases/tuning_tt.csv), Q lagging.

| Band | vctrl 0.45 V | 0.9 V | 1.35 V |
|---|---|---|---|
| 0 | 2.880 | 2.914 | 2.954 |
| 15 | 3.115 | 3.156 | 3.203 |
| 16 | 3.131 | 3.173 | 3.221 |
| 31 | 3.438 | 3.494 | 3.554 |

The sweep loads each tank node with 79 fF, so it reads about 20 MHz below osc.sp. The band step is 14 to 24 MHz at 0.45 V and a band spans 73 to 115 MHz from 0.45 V to 1.35 V, so adjacent bands overlap by about 59 MHz.

## Coverage

benches/osc_sweep.sp steps every band at vctrl = 0.45 V and at VDD - 0.45 V in one transient. The overlap is f(band, VDD - 0.45 V) - f(next band up in frequency, 0.45 V).

| Corner | Mode | f_low (band 0, 0.45 V) | f_high (band 31, VDD - 0.45 V) | Least overlap | Points in the wrong mode |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | Q lagging | 2.880 GHz | 3.554 GHz | 58.9 MHz | 0 |
| ss, 1.71 V, 105 C | Q lagging | 2.768 GHz | 3.443 GHz | 47.4 MHz | 0 |
| ff, 1.89 V, -40 C | Q lagging | 3.005 GHz | 3.671 GHz | 65.5 MHz | 0 |
| ss, 1.71 V, -40 C | Q lagging | 2.778 GHz | 3.477 GHz | 54.1 MHz | 0 |

The rows at tt, ss and ff come from the tuning-table runs (`tclsh scripts/tuning_table.tcl CORNER`), whose first two passes are the default run of the deck, and the row at ss, -40 C from `tclsh scripts/runbench.tcl osc_sweep ss temp=-40` before the coupling gate resistors were added. Every row meets f_low at most 3.12 GHz, f_high at least 3.28 GHz and an overlap of at least 10 MHz. A sweep started towards the Q-leading mode (mode = -1) falls into the Q-lagging mode, and the tuning bench, which runs it at every corner, prints how many bands held that mode (README).

## Start-up

The .ic sets 0.9 V on all four tank nodes, with v(ip) and v(in) 0.6 mV above and below, which leaves 0.36 mA in the I coil. Then 10 fF from a 0 to vdd step (20 to 50 ps) on qp, and 10 fF from the opposite step on qn, put a charge on the Q tank a quarter period away in phase (qvco-mode-start.md). With kickdir = -1 the same step starts the Q-leading mode. The swing is full after about 3 ns and its overshoot decays over about 30 ns. The benches read 10 cycles from 40 ns, where benches/vvar_settle.sp shows the frequency within 1 MHz and the swing within 1 % of their final values (qvco-vvar-drift.md).

## Run time

A 44 ns run of osc.sp at a 3 ps step takes about 41 s of CPU, and osc_tune.sp (five short search runs and four settled runs) 190 to 230 s. osc_sweep.sp runs 594 ns at a 6 ps step, about 50 steps a cycle, in 278 to 313 s of CPU a run. Its frequencies read 3.0 MHz (at most 4.1 MHz) below those of the same deck at a 3 ps step (504 s at tt), and its least overlap agrees within 0.01 MHz. The 6 ps step ran without the varactor model's overflow in every run at tt, ss, ff and ss at -40 C.
