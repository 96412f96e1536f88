# Pump at ss, 1.71 V and -40 °C

## Design

The pump steers 25 µA fingers of UP and DN current between vctrl and a dummy node that a unity-gain amplifier holds at vctrl. A replica branch and its amplifier set the DN bias so that DN matches UP at vctrl. The UP bias vbp comes from a reference loop. An amplifier compares vpump (VDD/4) with the top of an 18 kohm res_high_po resistor and drives an NMOS follower, whose drain current flows through a PMOS diode of one UP finger. Icp is therefore 12 × vpump/Rref at code 3 and moves with VDD and a resistor ratio only, as the architecture's pump paragraph asks.

You can run every figure below with `tclsh scripts/runbench.tcl BENCH CORNER`, adding `vdd=1.71 temp=-40` for the slow crossing, `vdd=1.89 temp=105` for the fast crossing and `skew=1n`, `skew=2n` or `skew=4n` for pump_icp. The pump_icp bench now runs an aligned cycle between its lagging and leading runs and reads its charge 5.5 ns after the reference edges, so that the pulses stay inside their windows at 4 ns of skew. Its earlier form overlapped the two runs at 4 ns. At 2 ns it read 0.49 % at tt and 2.76 % at the slow crossing, against 0.27 % and 2.52 % in the present form, so some of the pump settles for longer than a cycle after the runs change state. The blocks bench hands this figure to the loop model. The pump bench also prints the steering overdrive and the reference loop's headroom at vmid and code 3. The overdrive is taken from the switch's conducting source (nup or ndn), its gate and the model's threshold.

## What fails at the slow crossing

| Figure | tt | ss, 1.71 V, -40 °C | Bench |
|---|---|---|---|
| UP/DN mismatch, 1 ns skew (%) | 0.66 | 1.85 | pump_icp |
| UP/DN mismatch, 2 ns skew (%) | 0.27 | 2.52 | pump_icp |
| UP/DN mismatch, 4 ns skew (%) | 0.07 | 2.45 | pump_icp |
| Icp at code 3, DC (µA) | 297.7 | 234.2 | pump |
| Icp·R1 against 2.0 × VDD (%) | -0.7 | -9.7 | pump |
| Relative change of Icp over that of VDD, 1.71 to 1.80 V | | 2.79 | pump |
| UP switch overdrive (V) | 0.526 | 0.287 | pump |
| DN switch overdrive (V) | 0.278 | 0.141 | pump |
| Follower drain-source voltage (V) | 0.108 | 0.004 | pump |
| Amplifier output below its tail (V) | 0.520 | 0.064 | pump |
| Dummy node from vctrl, leading run at 2 ns (mV) | 101 | 177 | pump_icp |

The reference loop is railed. The PMOS diode and its series switch need about 1.32 V at this corner, which leaves the follower 4 mV across it, so Icp is 10 % low and follows VDD nearly three times as steeply as it should. The DC mismatch stays below 0.02 %, so the 2.5 % is charge at the switch edges, which grows with the pulse width.

## Attempts

Each attempt ran the pump, pump_icp (1, 2 and 4 ns) and pump_transient benches at tt, ss and ff and at both crossings.

| Mismatch (%) at 1, 2 and 4 ns | tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.89 V, 105 °C |
|---|---|---|---|---|---|
| Cells as they stand | 0.66, 0.27, 0.07 | 0.47, 0.35, -0.16 | -0.69, -0.56, -0.52 | 1.85, 2.52, 2.45 | 0.18, -0.13, -1.03 |
| 1. PMOS reference, DN switches 4 µm | 0.27, 0.10, 0.05 | 0.01, 0.16, -0.09 | -0.86, -0.82, -0.71 | 2.13, 2.66, 2.73 | 1.13, 0.21, -0.48 |
| 2. As 1, drivers that make before they break | 1.14, 1.19, 1.81 | 0.85, 1.08, 1.37 | 0.92, 1.06, 1.19 | 4.07, 5.81, 8.45 | 1.68, 1.14, 0.74 |
| 3. PMOS reference alone | 0.64, 0.25, 0.14 | 0.47, 0.37, -0.08 | -0.75, -0.65, -0.46 | 1.97, 2.70, 3.01 | 0.15, -0.17, -1.07 |

### Attempt 1

The amplifier drives the gate of the reference PMOS directly, and that PMOS feeds Rref, so no follower stacks under the diode. The inputs of the amplifier swap sides, because the PMOS inverts. The MIM on vbp becomes the dominant pole. The DN steering switches and the replica's DN switch went from 2 µm to 4 µm.

At the slow crossing Icp·R1 came within 1.0 % of 2.0 × VDD and Icp rose to 257 µA. Its ratio of change to VDD's fell to 1.04. The reference PMOS has 1.26 V across it, 1.10 V more than it needs, and the amplifier's output sits 1.26 V below its tail and 0.38 V above ground. The DN overdrive fell to 0.108 V, because the wider switch drops less and its source rises toward vctrl. The mismatch at the crossing did not improve. The wider DN gates load the PFD, which was trimmed for the former switches, and the aligned charge of pump_icp rose from 3.9 to 7.9 fC at tt and from 2.2 to 10.5 fC at ff. This attempt was dropped.

### Attempt 2

Each switch gate got its own NAND (DN) or NOR (UP) of the PFD line and a copy of it one inverter late, so a switch turns on with the first edge and off with the later one. Copies of the former switch gates on the dummy node kept the PFD's load as trimmed. The aligned charge came back to 4.1 fC at tt, but the mismatch grew with the skew at every corner, to 8.45 % at 4 ns at the slow crossing. While both switches of a pair conduct they join vctrl to the dummy node, and in the cells as they stand the dummy node runs up to 177 mV from vctrl during the leading run at 2 ns at the slow crossing. That is the likely cause, though no run of this attempt checked it. The preset error at the slow crossing also rose from 264 to 305 mV on the high side. This attempt was dropped.

### Attempt 3

Only the reference loop of attempt 1 was kept. It fixes Icp at the slow crossing as attempt 1 did, with the same headroom, and leaves every other corner's Icp within 0.7 µA. It raised the idle supply current at code 3 by 0.5 µA at tt and 1.0 µA at ff, about as much as Icp rose. The mismatch at the slow crossing rose to 1.97, 2.70 and 3.01 %, and at ff to 0.75 and 0.65 % at 1 and 2 ns. The larger current loses more charge at the edges. It makes the crossing worse on the figure that fails, so it was not adopted.

## Result

The limit of 2 % is not met, and the cells are unchanged. The best mismatch at the slow crossing is that of the pump as it stands, 1.85, 2.52 and 2.45 % at 1, 2 and 4 ns. The reference loop of attempt 3 is ready once the edge charge is mended, since it takes Icp at that corner from 10 % low to 1 % low. The dummy node's excursion in long one-sided pulses is the next thing you should look at.

The preset path also fails at the slow crossing in pump_transient. vctrl is still 189 mV (from the bottom) and 264 mV (from the top) from vmid at 210 ns and last comes within 5 mV of it about 505 ns after preset, against 135 to 163 ns at tt, ss and ff. This predates every attempt above.

## Final figures

Pump, pump_icp (2 ns) and pump_transient benches with the cells unchanged.

| Figure | tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.89 V, 105 °C |
|---|---|---|---|---|---|
| Icp at code 3, DC (µA) | 297.7 | 239.3 | 374.3 | 234.2 | 347.2 |
| Icp at code 0 and 6, DC (µA) | 149.1, 445.9 | 119.9, 358.3 | 187.4, 560.8 | 117.4, 350.8 | 174.3, 519.9 |
| Icp, PFD driven (µA) | 291.1 | 233.8 | 365.9 | 225.3 | 343.6 |
| Mismatch across the window, DC (%) | 0.066 | 0.049 | 0.084 | 0.018 | 0.847 |
| Mismatch, PFD driven, 2 ns (%) | 0.27 | 0.35 | -0.56 | 2.52 | -0.13 |
| Aligned charge (fC a cycle) | 3.88 | 7.36 | 2.19 | 3.80 | 8.15 |
| Dummy and replica error (mV) | 8.1, 6.6 | 7.9, 6.0 | 9.3, 8.1 | 7.3, 1.8 | 22.0, 17.9 |
| vlo and vhi thresholds (V) | 0.499, 1.295 | 0.474, 1.234 | 0.524, 1.356 | 0.474, 1.204 | 0.524, 1.364 |
| Idle supply current at code 3 (µA) | 502.1 | 425.9 | 601.6 | 405.1 | 579.5 |
| Preset time, from bottom and top (ns) | 140, 152 | 135, 163 | 145, 141 | 506, 504 | 44, 176 |
| Preset error at 210 ns (mV) | 2.4, 2.5 | 1.4, 2.7 | 3.1, 1.6 | 189, 264 | 1.3, 4.8 |
