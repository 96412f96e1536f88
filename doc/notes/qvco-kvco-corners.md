# Kvco over corners

Each core's varactor is a cap_var_lvt of w = 8.4 um, l = 0.5 um and vm = 11 on each tank node, coupled by a 1 pF MIM, with its gate biased from vvar through 4.5 kOhm and its well on vctrl. vvar is 8/11 of VDD from its own 33 kOhm string in the bias block, decoupled by a 10 pF MIM, so vvar - vmid is 0.40 V at tt. With these values Kvco at the lock point stays within 100 to 150 MHz/V at every sign-off corner and crossing, from 111 to 146 MHz/V.

## The fault

Kvco at vmid read 141 MHz/V at tt, 79 MHz/V at ff and -11.5 MHz/V at ss in the loop bench's parameter run, so the loop could not lock at ss. The varactor then had 1 um fingers (vm = 4), and vvar was 13/16 of VDD from the 200 kOhm reference string through 12.5 kOhm with no decoupling.

## Cause

The kit moves the varactor's C(V) by +0.112 V at ss and -0.112 V at ff, with no temperature term. At l = 1 um its series resistance gives an omega RC of about 1.8 at ss and 3.2 GHz, so the tank no longer followed C(V) and ss showed a flat shelf and then a cliff. On top of that, vvar sat on the steep side of the gain curve, and a fixed share of VDD moved vvar - vmid by 28 mV against the kit's shift. vvar also settled over about 200 ns (qvco-vvar-drift.md), and the old benches read the frequency while it was still moving.

## Fix

Fingers of 0.5 um bring the series resistance down, so Kvco against vvar - vctrl becomes a broad hump at every corner. Slow vctrl ramps of the oscillator (bench-only runs, not kept) put its peak near 0.3 V at ff, 0.35 V at tt and 0.5 V at ss. vvar - vmid of about 0.4 V puts tt near its peak, ss below its peak and ff above it, and the varactor's area sets the level. Note that the kit raises the varactor's series resistance by 0.3 % per degree, so at the same process and supply the cold corner reads higher (141 MHz/V at ss and -40 C against 111 MHz/V at ss and 105 C). The highest corner is ff at 1.71 V and 105 C (146 MHz/V), where the low supply lowers vvar - vmid towards ff's peak.

## Results

Kvco comes from benches/osc_tune.sp. It searches the band at vmid as the logic does (five binary steps, then the nearer of the found band and the one above), then reads the frequency 50 mV either side of vmid. Each run starts the oscillator from its operating point with the bias cell's own currents and vvar, and reads 10 cycles from 40 ns. By then the swing is within 1 % and the frequency within 1 MHz of their final values at tt and ss, and vvar is within 1 mV by 45 ns at tt (benches/vvar_settle.sp, qvco-vvar-drift.md). The two runs of a Kvco reading share the same start, so what remains of the settling largely cancels. All runs are in the Q-lagging mode, with 40 fF on each tank node for the real loads.

| Corner | Command | Band | f at vmid | vvar - vmid | Kvco at vmid |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | `tclsh scripts/runbench.tcl osc_tune tt` | 15 | 3.192 GHz | 0.402 V | 134 MHz/V |
| ss, 1.71 V, 105 C | `tclsh scripts/runbench.tcl osc_tune ss` | 20 | 3.193 GHz | 0.363 V | 111 MHz/V |
| ff, 1.89 V, -40 C | `tclsh scripts/runbench.tcl osc_tune ff` | 9 | 3.195 GHz | 0.443 V | 112 MHz/V |
| ss, 1.71 V, -40 C | `tclsh scripts/runbench.tcl osc_tune ss temp=-40` | 20 | 3.203 GHz | 0.366 V | 141 MHz/V |
| ff, 1.71 V, 105 C | `tclsh scripts/runbench.tcl osc_tune ff temp=105 vdd=1.71` | 9 | 3.201 GHz | 0.370 V | 146 MHz/V |

The tank Q comes from benches/tank_q.sp (`tclsh scripts/runbench.tcl tank_q tt`), the -3 dB width of one tank's differential impedance: coil pi model, the core's wire estimates and 250 fF a side as an estimate of its transistors, the bank at band 15, the 40 fF loads and the varactor branch at vmid. It is 7.4 at 3.20 GHz, against 10.5 (at 3.35 GHz) for the same tank without the varactor branch. The branch costs about 30 % of the tank's Q, mostly in the varactor's well resistance. Shorter fingers would recover some of it. An earlier form of the bench (band 16, no transistor estimate) gave 8.1 for fingers of 0.3 um at the same area against 7.2 for 0.5 um, but that varactor was not run in the oscillator.
