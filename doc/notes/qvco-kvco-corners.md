# Kvco over corners

Each core's varactor is a cap_var_lvt of w = 8.4 um, l = 0.25 um and vm = 22 on each tank node, coupled by a 1 pF MIM, with its gate biased from vvar through 4.5 kOhm and its well on vctrl. vvar is 0.672 of VDD from its own string in the bias block, decoupled by 40 pF, so vvar - vmid is 0.31 V at tt. With these values Kvco stays within 100 to 150 MHz/V over the whole lock window (vmid - 0.1 V to vmid + 0.1 V) at every sign-off corner and both crossings, from 102 to 148 MHz/V.

## The fault

With fingers of 0.5 um and vvar at 8/11 of VDD, Kvco at vmid read 111 to 146 MHz/V over the corners, but the loop locks anywhere within about 0.1 V of vmid, and the loop bench read 87 MHz/V at ff at 0.85 V.

## Cause

Kvco against the varactor's own voltage (vvar - vctrl) is a hump. The kit moves the varactor's C(V) by +0.112 V at ss and -0.112 V at ff, so the hump peaks at a higher voltage at ss than at ff, and at each corner the lock window reaches down one of its sides. A fixed share of VDD made it worse, because vvar - vmid then falls at 1.71 V (ss) and rises at 1.89 V (ff), the opposite of what each corner needs. The kit also raises the varactor's series resistance by 0.3 % per kelvin. With fingers of 0.5 um that loss was large enough that the gain at ss rose by 13 % from 105 C to -40 C, which left no room for the spread over the window.

## Fix

Fingers of 0.25 um at the same area cut the series resistance, so the gain at ss moves by 5 % between 105 C and -40 C, and the tank Q rises. vvar then sits at 0.672 of VDD, where the sides of the ss and ff humps meet the window's two ends at about the same gain. Two varactor groups biased about 0.1 to 0.35 V apart were also weighed from the same curves, but they widened the range less than they lowered the peak, so a single bias is kept.

## How the curves were read

Kvco against vvar - vctrl came from a staircase of vctrl at a fixed band (0.05 V steps held 20 ns each, bench-only runs, not kept). These put the gain peaks at about 0.42 V (tt), 0.52 V (ss) and 0.27 V (ff) with 0.5 um fingers. The steps were then combined in a short script to find the share and the finger length with the narrowest spread. Every figure below comes from the kept benches.

## Results

benches/osc_window.sp searches the band at vmid as the logic does (five binary steps, then the nearer of the found band and the one above). It then reads the frequency at vmid - 0.15, - 0.05, + 0.05 and + 0.15 V, 10 cycles from 40 ns, and each neighbouring pair gives Kvco at vmid - 0.1 V, vmid and vmid + 0.1 V. Each run starts from the operating point with the bias cell's own currents and vvar, and all runs are in the Q-lagging mode with 40 fF on each tank node.

| Corner | Command | Band | vvar - vmid | Kvco at vmid - 0.1 V | at vmid | at vmid + 0.1 V |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | `tclsh scripts/runbench.tcl osc_window tt` | 16 | 0.309 V | 124.5 | 126.8 | 123.3 |
| ss, 1.71 V, 105 C | `tclsh scripts/runbench.tcl osc_window ss` | 21 | 0.287 V | 126.1 | 116.5 | 102.6 |
| ff, 1.89 V, -40 C | `tclsh scripts/runbench.tcl osc_window ff` | 10 | 0.334 V | 103.1 | 123.7 | 131.6 |
| ss, 1.71 V, -40 C | `tclsh scripts/runbench.tcl osc_window ss temp=-40` | 20 | 0.288 V | 129.9 | 124.6 | 112.7 |
| ff, 1.71 V, 105 C | `tclsh scripts/runbench.tcl osc_window ff temp=105 vdd=1.71` | 10 | 0.288 V | 126.8 | 145.5 | 147.7 |

These runs hold the final cells, with the 280 Ohm coupling gate resistors (qvco-leading-mode.md). The same benches before those resistors read within 3.1 MHz/V of these figures at every point.

Gains are in MHz/V. The margins are small at both ends (ss at vmid + 0.1 V, ff at vmid - 0.1 V, and ff at 1.71 V, 105 C at vmid + 0.1 V), so any change of the varactor, its bias or the tank capacitance needs this table rerun.

## Attempts

| Varactor and vvar | Result |
|---|---|
| l = 0.5 um, vm = 11, 8/11 of VDD, 10 pF (before) | Kvco at vmid 133.8 (tt), 111.4 (ss), 112.5 (ff), `osc_tune`. The staircases, at the settled vvar, predicted 80 to 152 over the window at the five corners |
| l = 0.5 um, the best single share, a fixed offset from vmid, or two groups 0.1 to 0.35 V apart | predicted ratio of highest to lowest gain of 1.70, 1.58 and 1.42 to 1.66, against the 1.5 that 100 to 150 MHz/V allows |
| l = 0.25 um, vm = 22, 2/3 of VDD, 40 pF | `osc_window`: 123.2 to 126.8 (tt), 100.9 to 126.4 (ss), 106.2 to 129.7 (ff) |
| l = 0.25 um, vm = 22, 0.672 of VDD, 40 pF (kept) | the table above |

## Tuning range

The new varactor and vvar lower the band edges by 0.2 to 0.6 %, and benches/osc_sweep.sp (Q lagging unless noted) shows that the bands still cover the range.

| Corner | Command | Lowest band at 0.45 V | Highest band at VDD - 0.45 V | Least overlap |
|---|---|---|---|---|
| tt | `tclsh scripts/runbench.tcl osc_sweep tt` | 2.882 GHz | 3.555 GHz | 59.2 MHz |
| ss | `tclsh scripts/runbench.tcl osc_sweep ss` | 2.771 GHz | 3.447 GHz | 47.9 MHz |
| ss, Q leading | the same deck at ss with its parameter mode = -1 | 2.670 GHz | 3.327 GHz | 55.5 MHz |
| ss, 1.71 V, -40 C | `tclsh scripts/runbench.tcl osc_sweep ss temp=-40` | 2.778 GHz | 3.477 GHz | 54.1 MHz |
| ff | `tclsh scripts/runbench.tcl osc_sweep ff` | 3.005 GHz | 3.671 GHz | 65.5 MHz |

The control capacitance of both cores is 0.86 pF at tt (`tclsh scripts/runbench.tcl osc_vcap tt`).

## Tank Q

The tank Q comes from benches/tank_q.sp (`tclsh scripts/runbench.tcl tank_q tt`), the -3 dB width of one tank's differential impedance: coil pi model, the core's wire estimates and 250 fF a side as an estimate of its transistors, the bank at band 15, the 40 fF loads and the varactor branch at vmid. It is 8.6 at 3.20 GHz with the 0.25 um fingers, against 7.4 with 0.5 um fingers and 10.5 (at 3.35 GHz) for the same tank without the varactor branch.
