# I/Q phase sensitivity to tank detuning

The two cores of the QVCO settle at a phase that depends on how closely the tanks match. A capacitance ΔC added to each node of tank I, where C is the tank capacitance a node, moves the I/Q phase by about S·ΔC/C. S (in rad for a unit of ΔC/C) turns the bank's capacitance mismatch into phase error, and the trim's steps and range into degrees.

## How S is measured

The trim bench (scripts/trim.tcl, on benches/trim.sp) runs the QVCO with its bias block, both banks and the coils of cells/qvco.sp, with no mismatch. vctrl is held at vdd/2 through 1 kOhm, and the band is the one that runs nearest 3.2 GHz, found from a run with every band switch open and the bank's AC band sweep, and moved for as long as its run lands over half a band step away. Two transient runs differ only by 2.5 fF from each node of tank I to ground. Both start from the same kick into the Q-lagging mode, and the lag of Q's rising zero crossing behind I's is averaged from 56 to 76 ns, after the phase has settled to within 0.04 degree. S is the change of that lag in rad, divided by 2.5 fF over C.

C is taken from the frequency of the run without the added capacitance and the coil's inductance in cells/qvco.sp: C = 2/(ω²L) with L = 2 nH differential. It therefore holds everything on the node (bank, core, coil parasitics and loads) at the swing the oscillator runs with.

## Results

All figures are from the schematic cells at each corner's supply and temperature.

| Corner | Band | Frequency (GHz) | C a node (pF) | Phase for 2.5 fF (deg) | S (rad) | S over the trim's span (rad) | Swing, differential peak (V) | QVCO power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 8 | 3.1990 | 2.475 | -2.906 | 50.2 | 44.4 | 1.261 | 13.43 |
| ss, 1.71 V, 105 C | 14 | 3.2010 | 2.472 | -1.464 | 25.3 | 25.2 | 1.100 | 11.23 |
| ff, 1.89 V, -40 C | 1 | 3.2050 | 2.466 | -4.058 | 69.9 | 51.8 | 1.350 | 14.73 |

S is largest at ff and smallest at ss, so a mismatch costs the most phase at ff, and a trim step is largest there in degrees. At 2.5 fF the change is linear at every corner. Over the trim's whole span it is not: a fixed capacitor as large as the trim's span at code 63 (20.3 to 20.9 fF a node, 0.82 to 0.84 % of C) gives the value in the column "S over the trim's span", 12 % below the small-signal S at tt and 26 % below at ff. The runs at codes +63 and -63 give the same figure within 4 %, so the trim adds the capacitance that the bank's AC sweep predicts. The figures come from `signoff sim signoff/himqo.toml trim --corner tt,ss,ff --schematic -j 1` on the schematic bank with the trim unit sides set from the drawn bank. An earlier bank with 0.256 fF units gave S within 1 % of these figures at tt and ss.

The design review's third round measured about 62 rad at tt with the same 2.5 fF, at band 16 (about 160 MHz above 3.2 GHz) and with 2.24 pF a node, on the cells of that time. The bench now runs at the band nearest 3.2 GHz, band 8 at tt.

## Attempt to lower S

The PMOS pair of each core has no tail and carries its current in phase with its own tank, so only the NMOS half of the core is coupled, and the coupling is weaker than the NMOS ratio of 0.5 suggests. In a copy of the cells, each core's PMOS pair was split into a cross-coupled pair of 43 um and a coupling pair of 21 um (the same total width, so the same ratio of 0.5 as the NMOS). The coupling pair's gates share the nodes of the NMOS coupling gates behind the 280 Ohm resistors. Both versions, with the earlier bank of 0.256 fF units, were run through the trim bench at ss, 1.71 V and -40 C, and through a 30 ns run from the start-up kick at the same band.

| Figure at ss, -40 C | Cells as they are | PMOS half coupled |
|---|---|---|
| Band nearest 3.2 GHz | 13 (3.1994 GHz) | 10 (3.1900 GHz) |
| Phase for 2.5 fF (deg) | -2.931 | -0.365 |
| S (rad) | 50.6 | 6.35 |
| Swing, differential peak (V) | 1.147 | 1.000 |
| QVCO power (mW) | 9.23 | 9.08 |
| Start-up to 90 % of the final swing (ns) | 5.3 | 6.1 |
| Phase at code ±63 (deg) | 18.8 | 2.23 |

Coupling both halves lowers S by a factor of 8 at a cost of 13 % in swing and 0.8 ns in start-up, with the same power. The trim's capacitance range is unchanged, and its reach in degrees falls with S, as does the phase error that a given mismatch leaves. The change is not in cells/, because it has been run at this corner only, and neither the Q-leading mode, which the coupling gate resistors were sized against, nor the phase noise has been checked with it.
