# Q-leading mode of the QVCO

The QVCO's two cores are coupled by pairs of half the cross-coupled pair's strength (m = 0.5), each driven straight from the other tank. It can run with Q lagging, the mode the loop uses, or with Q leading, about 85 to 125 MHz lower. Without gate resistors the Q-leading mode held at low bands at every corner and at all bands at ss, 105 C, and it was lost at higher frequencies. The cause is that the coupling current has almost no phase lag against the tank that drives it, which leaves the oscillator with two stable modes. A 280 Ohm kit resistor in series with each coupling gate now adds 6 to 10 degrees of lag, and with it only the Q-lagging mode holds.

## Bench

benches/osc_mode.sp runs the QVCO with its bias cell, codes from kit inverters, qorder on its bias output with a kit inverter on q_lags, and 40 fF on each tank node. It starts in the mode that `mode` selects (1 for Q lagging, -1 for Q leading) with the kick of osc_sweep.sp. The band steps by 4 at 150 ns and vctrl ramps from vmid by 0.15 V in 20 ns at 280 ns. Both steps go up from a Q-leading start and down from a Q-lagging one, and a step past band 31 goes the other way. At 340 ns a 30 ps charge on the Q tank alone moves the I/Q phase by about 0.7 degrees. This disturbance is needed because a noiseless simulation can keep a mode that is no longer stable near quadrature for a hundred ns or more.

Every 10 ns window from 20 ns prints the order from the zero crossings of v(ip) - v(in) and v(qp) - v(qn), the lag, the frequency over 8 cycles, both swings and q_lags. The run ends with these results:

| Result | Meaning |
|---|---|
| mode_held | 1 if every window is in the started mode and the quadrature error of the last window (430 ns) is under 5 degrees and has grown by no more than 0.3 degrees since 380 ns |
| mode_change_ns | start of the first window in the other mode, -1 if none |
| leaving | 1 if the last-window test failed |
| quad_error_end_deg | the error in the last window, 180 when that window is in the other mode |

The time step is 5 ps, 54 steps a cycle at 3.7 GHz. You run the default (Q lagging, band 16) with `tclsh scripts/runbench.tcl osc_mode tt`. The rows of the result tables were run from the same deck, prepared by scripts/benchlib.tcl (bench::prepare, then bench::setParams with mode and band), at ss (1.71 V, 105 C), tt (1.8 V, 27 C), ss with temp=-40 and ff (1.89 V, -40 C). The cells are the committed ones, with varactor fingers of 0.5 um and vvar at 8/11 of VDD.

## Results without a change

Q-leading start:

| Corner | Band, then | mode_held | What happened |
|---|---|---|---|
| ss, 105 C | 0, then 4 | 1 | error 0.09 degrees at the end |
| ss, 105 C | 16, then 20 | 1 | error 0.05 degrees at the end |
| ss, 105 C | 31, then 27 | 1 | the disturbance did not decay, error 0.62 degrees at 380 ns and 0.50 at 430 ns |
| tt | 0, then 4 | 1 | error 0.05 degrees at the end |
| tt | 16, then 20 | 0 | after the vctrl ramp the error grew from 0.4 degrees at 330 ns to 38 degrees at 430 ns |
| tt | 31, then 27 | 0 | Q lagging from the first window (20 ns) |
| ss, -40 C | 0, then 4 | 1 | error 0.02 degrees at the end |
| ss, -40 C | 16, then 20 | 0 | the error grew from 0.6 to 1.1 degrees over the last 50 ns |
| ss, -40 C | 31, then 27 | 0 | Q lagging from 20 ns |
| ff, -40 C | 0, then 4 | 1 | error 0.26 degrees at the end |
| ff, -40 C | 16, then 20 | 0 | Q lagging from 30 ns |
| ff, -40 C | 31, then 27 | 0 | Q lagging from 20 ns |

Q-lagging start:

| Corner | Band, then | mode_held | What happened |
|---|---|---|---|
| ss, 105 C | 0, then 4 | 1 | error 0.08 degrees at 380 ns and 0.07 at 430 ns |
| ss, 105 C | 31, then 27 | 1 | error 0.05 degrees at 380 ns and 0.04 at 430 ns |
| tt | 0, then 4 | 1 | error 0.00 degrees at 380 ns and 0.10 at 430 ns |
| tt | 31, then 27 | 1 | error 0.12 degrees at 380 ns and 0.01 at 430 ns |
| ss, -40 C | 0, then 4 | 1 | error 0.02 degrees at 380 ns and 0.01 at 430 ns |
| ss, -40 C | 31, then 27 | 1 | error 0.13 degrees at 380 ns and 0.02 at 430 ns |
| ff, -40 C | 31, then 27 | 1 | error 0.07 degrees at 380 ns and 0.05 at 430 ns |

The Q-lagging start was run at bands 0 and 31 at every corner except band 0 at ff, which was not run, and at band 16 at tt with the new varactor (last section). It held in every run.

The Q-leading mode is therefore stable at low frequency and lost at high frequency, and the frequency where it is lost depends on the corner. It holds at 3.33 GHz at ss, 105 C (band 31), but leaves at 3.19 GHz at tt and at 3.13 GHz at ss, -40 C. The losses of the mode after a band step in the band sweep (osc_sweep.sp) are the same effect. That sweep also lost the mode at ff before its first point, at band 0, where this bench held it. The sweep loads each tank node with 79 fF and starts at vctrl = 0.45 V, and that case was not run here.

## Cause

The figures in the next table come from runs at band 16 and vmid without steps, read over 8 cycles from 112 ns. These runs used a copy of the cells with 0 V sources in the drains of the core's pairs and are not kept in the tree. The coupling delay is the time from the zero crossing of the coupling pair's gate voltage to that of its differential drain current. The coupling transconductance is the fundamental of that current over the gate voltage.

| Corner | Mode | Frequency | Swing, peak differential | Coupling delay | Coupling transconductance |
|---|---|---|---|---|---|
| tt | Q leading | 3.095 GHz | 1.24 V | 9.1 degrees | 1.93 mS |
| tt | Q lagging | 3.207 GHz | 1.16 V | 2.1 degrees | 1.39 mS |
| ss, 105 C | Q leading | 2.994 GHz | 0.97 V | 6.8 degrees | 2.15 mS |
| ss, 105 C | Q lagging | 3.106 GHz | 0.94 V | 3.1 degrees | 1.56 mS |
| ss, -40 C | Q leading | 3.028 GHz | 1.07 V | 11.4 degrees | 1.71 mS |
| ss, -40 C | Q lagging | 3.115 GHz | 1.02 V | 10.1 degrees | 1.14 mS |
| ff, -40 C | Q leading | fell into Q lagging before 112 ns | | | |
| ff, -40 C | Q lagging | 3.317 GHz | 1.30 V | 2.4 degrees | 1.27 mS |

I/Q imbalance is not the cause. In the windows from 250 to 270 ns of every run, after the band step has settled and before the vctrl ramp, the lag is within 0.2 degrees of 90 and the I and Q swings agree within 0.1 %, in both modes. qorder and the 40 fF loads hang on both tanks alike, so they do not favour either mode.

The coupling gate is the other tank node itself, so the only lag in the coupling path is the transistor's own, 2 to 3 degrees in the Q-lagging mode at tt, ss 105 C and ff. A QVCO whose coupling current has no lag against its gate can run in either mode, and second-order terms decide which one a start or a step ends in (A. Mirzaei et al., "The Quadrature LC Oscillator: A Complete Portrait Based on Injection Locking", IEEE JSSC, 2007). A lag makes the coupling current feed the tank in the Q-lagging mode and draw from it in the Q-leading mode, and beyond a small lag only the Q-lagging mode is stable. Here the second-order terms favour Q leading at low frequency. The coupling pair's drain is the tank that it drives, and at the pair's switching instant that tank is at opposite extremes in the two modes. In the Q-leading mode the pair's transconductance at the fundamental is 38 to 50 % larger and the swing 3 to 7 % larger than in the Q-lagging mode. The tilt is small. A resistor of 140 Ohm on each coupling gate, which adds 3 to 5 degrees of lag, already removed the Q-leading mode at band 16 at every corner (see below).

## Fix

Each coupling gate has a kit resistor in series, so that the gate capacitance and the resistor delay the coupling current:

```diff
--- a/cells/vco_core.sp
+++ b/cells/vco_core.sp
@@ -12,8 +12,12 @@
 XN2 outn outp sw vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ matches XN1
 
 * Coupling pair on its own tail
-XN3 outp cplp cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ half of XN1 for m = 0.5
-XN4 outn cpln cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ matches XN3
+* The gate resistors delay the coupling current by about 8 degrees. Without them the
+* Q-leading mode can also hold, and it moves to the Q-lagging mode after a step.
+XRg3 cplp gcp vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ 280 Ohm, with the gate capacitance a lag of about 8 degrees
+XRg4 cpln gcn vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ matches XRg3
+XN3 outp gcp cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ half of XN1 for m = 0.5
+XN4 outn gcn cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ matches XN3
 
 * Tail mirrors
```

Two resistances were tried on copies of the cells, both at band 16 with a Q-leading start, read at 112 ns as in the cause table:

| Gate resistor | Coupling delay in the Q-lagging mode (tt, ss 105 C, ss -40 C, ff) | Q-leading start at 112 ns |
|---|---|---|
| none | 2.1, 3.1, 10.1, 2.4 degrees | Q leading at tt and both ss corners, Q lagging at ff |
| 140 Ohm (w = 5.73, l = 1.2) | 6.5, 8.4, 15.4, 5.0 degrees | Q lagging at all four corners |
| 280 Ohm (w = 2, l = 0.5) | 10.2, 12.7, 19.6, 8.4 degrees | Q lagging at all four corners |

The cell uses 280 Ohm, twice the smallest resistance that worked, because 140 Ohm was tried at band 16 only. The diff above draws it at the kit's 2.85 um width. osc_mode.sp with the diff applied gave these results:

| Corner | Start | Band, then | mode_held | What happened |
|---|---|---|---|---|
| ss, 105 C | Q leading | 0, then 4 | 0 | Q lagging from 20 ns |
| ss, 105 C | Q leading | 16, then 20 | 0 | Q lagging from 20 ns |
| ss, 105 C | Q leading | 31, then 27 | 0 | Q lagging from 20 ns |
| tt | Q leading | 0, then 4 | 0 | Q lagging from 20 ns |
| tt | Q leading | 31, then 27 | 0 | Q lagging from 20 ns |
| ss, -40 C | Q leading | 0, then 4 | 0 | Q lagging from 20 ns |
| ss, -40 C | Q leading | 31, then 27 | 0 | Q lagging from 20 ns |
| ff, -40 C | Q leading | 0, then 4 | 0 | Q lagging from 20 ns |
| ff, -40 C | Q leading | 31, then 27 | 0 | Q lagging from 20 ns |
| ss, 105 C | Q lagging | 0, then 4 | 1 | error 0.02 degrees at 380 ns and 0.08 at 430 ns |
| ff, -40 C | Q lagging | 31, then 27 | 1 | error 0.08 degrees at 380 ns and 0.09 at 430 ns |

After a Q-leading start the oscillator was in the Q-lagging mode from the first window and stayed in it through both steps and the disturbance, with an error of 0.08 degrees or less at 430 ns. The Q-leading start was not run at band 16 at tt, ss -40 C and ff with this diff, where the 112 ns runs above already ended in the Q-lagging mode, and the Q-lagging start was run at two of the twelve points.

The change lowers the frequency by 1 to 2 MHz and raises Kvco by 0.3 %. These figures come from benches/osc_tune.sp at tt, run as `tclsh scripts/runbench.tcl osc_tune tt` does, on the committed cells and on the same cells with the diff (Q lagging, 40 fF loads):

| Quantity | Committed cells | With the diff |
|---|---|---|
| Search reading, band 8 | 3.0627 GHz | 3.0617 GHz |
| Search reading, band 12 | 3.1324 GHz | 3.1314 GHz |
| Search reading, band 14 | 3.1691 GHz | 3.1680 GHz |
| Search reading, band 15 | 3.1880 GHz | 3.1870 GHz |
| Search reading, band 16 | 3.2058 GHz | 3.2048 GHz |
| Band chosen | 15 | 16 |
| Frequency at vmid, band 15 | 3.1917 GHz | 3.1900 GHz |
| Kvco at vmid, band 15 | 133.8 MHz/V | 134.1 MHz/V |
| Kvco at vmid, band 16 | not run | 136.0 MHz/V |
| Q lag, band 15 | 89.81 degrees | 89.98 degrees |
| Swing, band 15 | 1.162 V | 1.183 V |

The deck keeps the nearer of the found band and the one above. With the diff band 16 (3.2079 GHz) was nearer to 3.2 GHz than band 15 (3.1900 GHz), so it was kept. The band 15 column with the diff comes from the same deck with ftarget = 3.19, which makes it keep band 15.

## With the final cells

The cells now also hold varactor fingers of 0.25 um (vm = 22) and vvar at 0.672 of VDD (qvco-kvco-corners.md). Without the gate resistors the Q-leading start at ss, 105 C, band 0, the case where that mode was strongest, still held with that varactor (mode_held = 1, error 0.03 degrees at 430 ns). With the resistors the same case was Q lagging from 20 ns. These runs use the final cells, gate resistors and new varactor together:

| Command | Start | mode_held | What happened |
|---|---|---|---|
| `tclsh scripts/runbench.tcl osc_mode tt mode=-1 band=16` | Q leading | 0 | Q lagging from 20 ns |
| `tclsh scripts/runbench.tcl osc_mode ff mode=-1 band=16` | Q leading | 0 | Q lagging from 20 ns |
| `tclsh scripts/runbench.tcl osc_mode ss temp=-40 mode=-1 band=16` | Q leading | 0 | Q lagging from 20 ns |
| `tclsh scripts/runbench.tcl osc_mode tt` | Q lagging, band 16 | 1 | error 0.01 degrees at 430 ns |

## What this means for the design

The oscillator cannot stay in the Q-leading mode, so the tuning bench's Q-leading sweep (benches/osc_sweep.sp with mode = -1) reads the Q-lagging mode at every point and prints bands_held_qlead = 0, and coverage is judged in the one mode the part can run in. The sequencer's swap still covers a start that qorder reads as Q leading. Layout adds the resistance of the coupling wires, which run from one core to the other, to these resistors and moves the lag further the same way.
