# QVCO tuning at the typical corner

The QVCO is two split-source cores (vco_core), two banks (bank) and two pi-model coils, joined in qvco. Core I's coupling pair is driven by the Q tank and core Q's by the inverted I tank. The varactor (cap_var_lvt, w = 8.8, l = 1, vm = 4) is coupled to each tank node by a 1 pF MIM, its gate is biased from vvar through 4.5 kOhm and its well sits on vctrl. The figures below come from benches/osc.sp, benches/osc_tune.sp and benches/osc_vcap.sp at tt (1.8 V, 27 C), schematic, with 40 fF per tank node standing in for the divider, buffer and phase-order inputs.

## Operating point

| Quantity | Value |
|---|---|
| vvar | 0.82 VDD (1.476 V at tt) |
| Band for 3.2 GHz at vmid | 15 (3.2049 GHz after 16 ns, 3.2067 GHz after 24 ns) |
| Kvco at vmid, band 15 | 125 MHz/V (0.85 to 0.95 V) |
| vctrl capacitance, both cores | 0.97 pF (ramp 0.85 to 0.95 V over 10 ns, band 15) |
| Phase order | Q lags I by 89.8 degrees |
| Tank common mode | 0.91 V |
| Differential swing | 1.07 V peak on both tanks |
| Supply current | 7.58 mA (13.6 mW) |

## Tuning curve

Frequencies in GHz, measured over 12 to 16 ns of each run.

| Band | vctrl 0.45 V | 0.9 V | 1.35 V |
|---|---|---|---|
| 0 | 2.909 | 2.947 | 2.969 |
| 15 | 3.154 | 3.205 | 3.228 |
| 16 | 3.170 | 3.222 | 3.246 |
| 31 | 3.497 | 3.569 | 3.593 |

The band step is about 20 MHz at vmid. Each band spans about 75 MHz over 0.45 to 1.35 V, less than the 105 MHz of the plan, because the varactor's C(V) is steepest just below vmid and flattens above it. Adjacent bands still overlap by more than three steps.

## Start-up and run time

The bench starts the oscillator in the mode with Q lagging. The .ic sets 0.9 V on all four tank nodes with v(ip) and v(in) 0.6 mV above and below, which leaves 0.36 mA in the I coil. A 10 fF capacitor from a 0 to vdd step (20 to 50 ps) on qp, and one from the opposite step on qn, put a charge on the Q tank a quarter period away in phase. A kick of one tank alone excites both quadrature modes equally, and at this bias their contest was still unresolved after 20 ns.

The swing reaches full amplitude in about 3 ns. The frequency then drifts by 2 to 5 MHz while the varactor gates and vvar recharge through their bias resistors, and it stays within 1 MHz of its final value from about 16 ns on.

The kit varactor model aborts the transient (cosh out of range) at a 6 ps maximum step with vctrl = 1.35 V. Every bench therefore uses a maximum step of 4 ps, about 78 points a cycle. A 24 ns run of osc.sp takes 18 s of CPU, so a 20 ns run takes about 15 s.
