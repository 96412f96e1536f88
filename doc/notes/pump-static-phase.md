# Pump static phase error and UP/DN mismatch

In lock the PFD sends UP and DN pulses of about the reset delay (0.6 to 0.97 ns) every reference cycle, and the loop settles at the phase where the charge of the two pulses cancels. The settling run of the loop bench (benches/loop_settle.sp) prints a static phase error of -28.9 ps at tt and -12.2 ps at ff, so fb leads ref. Its parameter run (benches/loop_parameters.sp) prints an Icp mismatch of 1.87 % at tt and 3.97 % at ff, while the pump bench (benches/pump.sp) prints 0.066 % and 0.084 %. Those loop and pump figures were not rerun for this note. The figures below come from benches/spur.sp and benches/pump_icp.sp, run with `tclsh scripts/runbench.tcl BENCH CORNER`.

## Measured figures

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Net charge, ref and fb aligned (fC a cycle) | 5.38 | 8.96 | 3.99 | spur |
| Static phase in lock, fb less ref (ps) | -30.2 | -41.3 | -23.9 | spur |
| Residual charge at that phase (fC a cycle) | 0.74 | 1.11 | -2.91 | spur |
| UP width in lock (ps) | 701.9 | 924.3 | 585.6 | spur |
| DN width in lock (ps) | 735.1 | 970.8 | 612.3 | spur |
| Icp at code 3 (uA) | 290.7 | 233.5 | 365.6 | pump_icp |
| UP/DN mismatch, PFD driven (%) | 0.49 | 0.58 | -0.37 | pump_icp |
| Net charge, aligned, into 200 pF (fC a cycle) | 3.88 | 7.36 | 2.19 | pump_icp |

The spur bench holds vctrl near vmid, and pump_icp holds it at 0.909 V (tt), 0.862 V (ss) and 0.957 V (ff).

## Why the mismatch figures differ

The parameter run steers the pump with DC levels, UP alone from 0 to 10 ns and DN alone after that, and averages the current from 5 to 10 ns and from 15 to 20 ns. With one side steered to the dummy node for that long, the dummy amplifier cannot carry the full 300 uA, so the dummy node leaves vctrl and the pump's internal nodes take tens of nanoseconds to recover after the steering flips. A transient of the bias cell and pump with the parameter run's sources and windows gave 1.72 % at tt. The dummy node sat at 0.05 V during the UP window and at 0.44 V during the DN window, and the DN current read from 30 to 35 ns gave 7.3 %. Read from 190 to 200 ns, after the nodes had recovered, the same run gave -0.05 %. The 1.87 % and 3.97 % are therefore an artifact of the windows, not a pump fault, and no change was made to the pump.

The pump bench's DC figures (under 0.1 %) give the static current mismatch. The PFD-driven figure of pump_icp (under 0.6 % at every corner) also holds the switching edges of 2 ns pulses, and it is the one that the loop sees.

## Why fb leads in lock

With ref and fb aligned, the PFD gives equal UP and DN widths (712 and 715 ps at tt), yet 5.4 fC a cycle flows into vctrl at tt. The current mismatch explains only about 1 fC of it (0.5 % of 300 uA for 0.7 ns). The rest is charge injected and shared at the switch edges when both pulses start and stop together, which pump_icp also shows with the filter replaced by a 200 pF hold. The loop cancels this charge by letting fb lead, so DN is on 33 ps longer than UP at tt, 47 ps at ss and 27 ps at ff. The spur run's -30.2 ps at tt agrees with the settling run's -28.9 ps.

Near alignment the charge per cycle is not linear in the phase. At tt a fb shift of 0 to -10 ps moved the UP minus DN width by only 6 ps, and -10 to -16 ps moved it by 11 ps. The charge also moved by about 1 fC between runs with 20 ps and 4 ps maximum time steps, so you should take the static phase as known to a few ps. At ff the third spur run still leaves -2.9 fC a cycle, so the lock phase there lies between the second run's -13.3 ps and the third run's -24.4 ps, close to the settling run's -12.2 ps at ff.

## What the spur row uses

The spur row uses the spur bench's ripple.txt, written in lock at the static phase above, and Icp and its mismatch from pump_icp. It does not use the parameter run's mismatch. Ripple peaks at 26 to 28 mV peak to peak for about 1 ns at the pulse, and its fundamental, taken after removing the drift from the residual charge, is 1.53 mV at tt, 2.13 mV at ss and 1.40 mV at ff. With Kvco of 125 MHz/V the sideband estimate 20·log10(Kvco·V1/(2·fref)) is -60.4 dBc at tt, -57.5 dBc at ss and -61.2 dBc at ff, below the -42 dBc limit.
