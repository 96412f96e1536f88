# QVCO tuning and start-up

The QVCO is two split-source cores (vco_core), two banks (bank) and two pi-model coils, joined in qvco. Core I's coupling pair is driven by the Q tank and core Q's by the inverted I tank, and the oscillator then runs with Q lagging I. Each varactor (cap_var_lvt, w = 8.8 um, l = 1 um, vm = 4) is coupled to its tank node by a 1 pF MIM. Its gate is biased from vvar through 4.5 kOhm and its well sits on vctrl.

All figures are schematic and come from benches/osc.sp, osc_loaded.sp, osc_tune.sp, osc_cover.sp and osc_vcap.sp. Except in osc_loaded.sp, 40 fF on each tank node stands in for the dividers, buffers and phase-order detector. vvar is driven as a share of VDD through 3 kOhm, and the bias currents come from a kit PMOS mirror of a 20 uA reference.

## Operating point at tt

| Quantity | Value |
|---|---|
| vvar | 0.79 VDD (1.42 V at tt) |
| Band for 3.2 GHz at vmid, 40 fF loads | 15 (3.207 GHz) |
| Band for 3.2 GHz at vmid, real loads | 16 (3.205 GHz, band 15 gives 3.188 GHz) |
| Kvco at vmid, band 15 | 123 MHz/V (0.85 to 0.95 V) |
| vctrl capacitance, both cores | 0.93 pF (ramp from 0.85 to 0.95 V over 10 ns) |
| Phase order | Q lags I by 89.8 degrees |
| Tank common mode | 0.91 V |
| Differential swing | 1.07 V peak on both tanks |
| Supply current | 7.57 mA (13.6 mW) |
| Trim step | 0.44 degree for code 0 to +1, 5.0 degrees for 0 to +15 |

The real loads (two cml_div2, two c2c and qorder) cost about one band and leave the swing and phase unchanged.

## Tuning curve at tt

Frequencies in GHz, measured over 12 to 16 ns of each run.

| Band | vctrl 0.45 V | 0.9 V | 1.35 V |
|---|---|---|---|
| 0 | 2.909 | 2.947 | 2.969 |
| 15 | 3.154 | 3.205 | 3.228 |
| 16 | 3.170 | 3.222 | 3.245 |
| 31 | 3.496 | 3.568 | 3.591 |

The band step is about 20 MHz at vmid. A band spans about 75 MHz from 0.45 V to 1.35 V, less than the 105 MHz of the plan, because the running varactor is steepest just below vmid and flattens above it.

## Corners

Coverage from osc_cover.sp. The overlap is f(band, 1.35 V) - f(band + 1, 0.45 V). Kvco at vmid is taken 50 mV either side of VDD/2.

| Corner | f_low (band 0, 0.45 V) | f_high (band 31, 1.35 V) | Smallest overlap | Kvco at vmid, band 15 |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.909 GHz | 3.591 GHz | 45 MHz | 123 MHz/V |
| ss, 1.71 V, 105 C | 2.801 GHz | 3.462 GHz | 12 MHz (bands 30 and 31) | -8 MHz/V |
| ff, 1.89 V, -40 C | 3.035 GHz | 3.683 GHz | 44 MHz | 114 MHz/V |
| ss, 1.71 V, -40 C | | 3.485 GHz | | |

The range covers 3.12 to 3.28 GHz with overlap at all three corners. Kvco fails at ss, as described in the note on Kvco at the slow corner. At ss and -40 C the oscillator starts and runs at band 31 with 1.40 V of swing and Q lagging.

Started toward the other mode (kickdir = -1) at tt and band 15, the oscillator ran at 3.087 GHz with Q leading by 77 degrees and unequal swings (1.10 V and 1.21 V) at 24 ns, 120 MHz below the Q-lagging mode. Whether it stays there was not run. The other mode was not run at ss or ff.

## Start-up and run time

The .ic sets 0.9 V on all four tank nodes, with v(ip) and v(in) 0.6 mV above and below, which leaves 0.36 mA in the I coil. Then 10 fF from a 0 to vdd step (20 to 50 ps) on qp, and 10 fF from the opposite step on qn, put a charge on the Q tank a quarter period away in phase. The swing is full after about 3 ns. The frequency then drifts by 2 to 5 MHz while the varactor gates recharge through their bias resistors, and it stays within 1 MHz of its final value from about 16 ns.

The benches use a maximum step of 3 ps (about 100 points a cycle), because the kit varactor model aborts at 4 ps and 6 ps. A 24 ns run of osc.sp takes 22 s of CPU, so a 20 ns run takes about 18 s. With the real loads of osc_loaded.sp a 24 ns run takes 72 s. osc_tune.sp (14 runs of 16 ns) takes 229 s and osc_cover.sp (11 runs) about 175 s a corner.
