# HIMQO

HIMQO is a 3.2 GHz quadrature clock PLL for the DDR5 PHY of a memory
controller, in SKY130 at 1.8 V ±5 % over -40 to 105 °C. It multiplies a
100 MHz reference by 32 and delivers an in-phase clock (clk_i) for the command
path and a quadrature clock (clk_q), lagging by a quarter period, that centres
DQS and DQ in the data eye.

The oscillator is a split-source LC QVCO. In each core the PMOS
cross-coupled pair (low threshold), the NMOS cross-coupled pair and the NMOS
coupling pair sit on separate tails, so their common nodes run at twice the
oscillation frequency and the coupling adds little phase noise (Design of a
4.224 GHz Quadrature LC-VCO, section 2). The coupling ratio is m = 0.5, and
a resistor on each coupling gate leaves Q lagging as the only mode. An
AC-coupled accumulation varactor with 0.25 µm fingers and a 5-bit binary MIM
bank tune each tank, and small switched varactors trim the I/Q phase.

```
 ref 100 MHz ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────── QVCO ─────────────────┐
               │ PFD ├──────►│ pump +   ├───┬──►│ core I ◄── coupling ──► core Q        │
       fb ────►└─────┘       │ replica  │  LPF  │ coil, varactor, bank    coil, varactor, bank
        ▲                    └──┬───────┘       └──────┬───────────────────────┬────────┘
        │ 100 MHz       vlo,vhi │                      │ I    qorder ◄──►      │ Q
 ┌──────┴─┐ 800M ┌────────┐ 1.6G ┌──────┐ 1.6G ┌───────┴─┐             ┌──────┴──┐
 │ ÷8     │◄─────┤ TSPC ÷2│◄─────┤ c2c  │◄─────┤ CML ÷2  │             │ matched │
 │Johnson │      └────────┘      └──────┘      └─────────┘             │ load    │
 └──┬─────┘ phase[3:0]                      c2c ─► clk_i      c2c(swap) ─► clk_q
    └──────► control logic: sequencer, band search, trim, lock detector ──► band, trim, icp, swap
```

## Results

The table gives the state of the design as `signoff run signoff/himqo.toml`
and `signoff run signoff/bank.toml` judged it in the CI run on a clean clone
of this tree before its documents were brought up to date (CI time below).
"Schematic" figures come from ngspice on the cells with the kit's models,
junction areas and estimated wire loads, with the tank bank's extracted
netlist in both tanks. "Extracted" figures come from the drawn bank alone,
extracted with wire and via resistance (`signoff/bank.toml`).
"Behavioural" figures come from the loop bench's settling run, whose
oscillator and divider are behavioural and fitted at that corner to the
oscillator and divider benches, with the bias, PFD, pump and filter on
transistors. "Model" figures come from the Python loop model in `model/`, fed
with the block benches' figures at that corner. `tuning`, `blocks`, `loop`,
`trim`, `quadrature`, `duty` and `logic` are the sign-off benches; other
names are block benches (`make bench BENCH=NAME CORNER=C`). Rows of the
specification that are not met or not built yet are listed in
`signoff/pending`.

| Row | Figure at tt / ss / ff | Specification | Run | Source |
|---|---|---|---|---|
| osc_low: lowest band at 0.45 V, worse of both modes | 2.904 / 2.786 / 3.031 GHz | at most 3.12 GHz | `tuning` | schematic |
| osc_high: highest band at VDD - 0.45 V | 3.541 / 3.430 / 3.655 GHz | at least 3.28 GHz | `tuning` | schematic |
| osc_overlap: least overlap of adjacent bands | 63.6 / 51.1 / 70.8 MHz | at least 10 MHz | `tuning` | schematic |
| osc_high_ss_cold: highest band at ss, 1.71 V, -40 °C | 3.462 GHz | at least 3.28 GHz | `tuning` at ss, -40 °C | schematic |
| loop_bandwidth | 2.180 / 1.842 / 2.161 MHz | 1.5 to 3 MHz | `blocks` | model |
| phase_margin | 65.9 / 69.6 / 63.5° | at least 55° | `blocks` | model |
| lock_time: enable to lock, search included | 9.40 / 9.67 / 9.37 µs | at most 20 µs | `blocks` | model |
| ref_spur (stretch -45 dBc) | -61.5 / -57.3 / -63.4 dBc | at most -42 dBc | `blocks` (ripple of the PFD, pump and filter in lock, simulated Kvco) | schematic ripple, model sideband |
| lock_typical, lock_corners | 1 / 1 / 1 | at least 1 | `loop` | behavioural settling run and schematic ten-cycle run |
| power: supply power in lock at tt | 33.52 mW | at most 36 mW | `loop` at tt, ten-cycle run | schematic |
| model_agreement: phase-step responses, model against the settling run | 9.0 / 12.2 / 6.0 % | at most 20 % | `loop` | model against behavioural |
| logic_bench, logic_cases, logic_reset | 0 failures, 14 cases, 0 unknowns | 0, at least 6, 0 | `logic` | Icarus |
| Kvco at the band the search keeps, at its lock vctrl | 129 / 114 / 121 MHz/V | 100 to 150 MHz/V (plan) | `blocks` | schematic |
| duty_i: clk_i duty, 8 mismatch samples, untrimmed | 48.68 to 49.71 / 49.75 to 52.70 / 49.53 to 50.35 % | 47 to 53 % | `duty` | schematic |
| duty_q: clk_q duty, 8 mismatch samples, untrimmed | 48.01 to 49.44 / 49.00 to 52.40 / 49.30 to 50.26 % | 47 to 53 % | `duty` | schematic |
| duty_i_ss_cold, duty_q_ss_cold: at ss, 1.71 V, -40 °C (project rows) | 49.87 to 52.13 %, 49.39 to 51.96 % | 47 to 53 % | `duty` at ss, -40 °C | schematic |
| iq_error: I/Q error at clk_i and clk_q after trim, 8 samples (tt / ss) | 0.026 to 0.524 / 0.008 to 0.285° | at most 1.5° | `quadrature` | schematic |
| iq_error_untrimmed (reported) | 1.14 to 8.08 / 1.06 to 4.93° | none | `quadrature` | schematic |
| trim_range: I-Q capacitance at code ±63 (project row) | 0.671 / 0.668 / 0.626 % of the tank capacitance | at least 0.6 % | `trim` | schematic |
| trim_step: largest I/Q step between adjacent codes (project row) | 0.29 / 0.15 / 0.36° | at most 0.5° | `trim` | schematic |
| trim_monotonic (project row) | 1 / 1 / 1 | 1 | `trim` | schematic |
| iq_sensitivity S (project row, reported) | 46.2 / 24.7 / 62.6 rad | none | `trim` | schematic |
| vmax_core_varactor, vmax_trim_varactor (project rows, tt / ff) | 0.85 / 0.85 V, 1.37 / 1.41 V | at most 2.071 V | `trim` | schematic |
| vmax_band_switch (project row, tt / ff) | 2.35 / 2.46 V (not met) | at most 1.95 V | `trim` | schematic |
| qlead_bands (project row) | 0 / 0 / 0, and 0 at ss, -40 °C | at most 0 | `tuning` | schematic |
| bank_q: Q of one tank's bank at 3.2 GHz, band 0 | 46.7 / 34.1 / 69.2 | at least 30 | `bank` of `signoff/bank.toml` | extracted |
| Bank area and wiring capacitance | 42325 µm², 1457 fF | none | `signoff/bank.toml` (lvs, pex) | extracted |
| jitter | not built | at most 1.5 ps | `noise`, not built |  |

`signoff run signoff/himqo.toml` ended `SIGNOFF OPEN`: every row above is
met except vmax_band_switch, and what failed is listed in `signoff/pending`
(the open band switch's voltage, jitter and the logic's flow).
`signoff run signoff/bank.toml` ended `SIGNOFF OPEN` on one 'tool:' row: the
kit's Magic deck marks every trim varactor gate, which `make bank-drc` judges
in its place (doc/notes/bank-varactor-drc.md). The duty at ss reaches
52.70 %, 0.30 % inside its limit.

### Tuning bench at each corner

The tuning bench sweeps all 32 bands at both ends of the pump window
(0.45 V and VDD - 0.45 V) in one transient for each quadrature mode, with the
bias cell's own currents and vvar and 79 fF on each tank node for the divider,
buffer and phase-order inputs and their wires (an estimate that puts a band
within a few MHz of the clocks block). Coverage is the worse of the two modes
over the bands where each mode held. It runs at tt, ss and ff and at ss and
-40 °C, where the row osc_high_ss_cold reads it.

| Figure | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|
| f_low_ghz | 2.9036 | 2.7859 | 3.0315 | 2.7933 |
| f_high_ghz | 3.5411 | 3.4299 | 3.6551 | 3.4618 |
| overlap_mhz | 63.60 | 51.11 | 70.83 | 57.78 |
| f_low_qlag_ghz | 2.9036 | 2.7859 | 3.0315 | 2.7933 |
| f_high_qlag_ghz | 3.5411 | 3.4299 | 3.6551 | 3.4618 |
| overlap_qlag_mhz | 63.60 | 51.11 | 70.83 | 57.78 |
| bands_held_qlead | 0 | 0 | 0 | 0 |
| pairs_judged_qlead | 0 | 0 | 0 | 0 |

The Q-leading sweep held no band at any corner: a start towards that mode
falls into the Q-lagging mode within 20 ns, because the coupling gate
resistors make Q lagging the only mode that holds
(doc/notes/qvco-leading-mode.md). Coverage is therefore the Q-lagging
mode's, and no Q-leading figure is printed.

### Blocks bench at each corner

The blocks bench runs the logic's band search on transistors at vmid, two
bands at a time (the band that the count points to and the one it would try
next), and at the band it keeps reads two more points of f(vctrl), the
capacitance on vctrl (25 mV ramps of 40 ns), the PFD-driven pump current, the
filter and the divider's delay in parallel. It then runs the PFD, pump and
filter in lock with that capacitance, and the model, which takes the band
spacing from the kept band and its checked neighbour. In the CI run it took
20 to 21 minutes a corner, with about twice as many ngspice runs as cores,
over the 10 minutes that the plan gives it; at ss beside two other benches
(`signoff sim signoff/himqo.toml blocks --corner ss`) it took 10 minutes.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 17 | 22 | 10 |
| vctrl_lock_v | 0.8594 | 0.8779 | 0.9309 |
| kvco_mhz_per_v | 129.44 | 113.82 | 121.21 |
| vctrl_cap_pf | 0.969 | 0.700 | 1.095 |
| divider_ok | 1 | 1 | 1 |
| icp_ua | 290.74 | 233.48 | 365.60 |
| icp_mismatch_pct | 0.494 | 0.582 | -0.371 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 840.2 | 1055.9 | 688.6 |
| static_phase_ns | -0.021 | -0.0434 | -0.022 |
| up_width_ps | 703.3 | 923.7 | 586.2 |
| dn_width_ps | 728.3 | 973.2 | 611.4 |
| vctrl_ripple_mv | 20.55 | 29.11 | 21.87 |
| bandwidth_mhz | 2.18 | 1.842 | 2.161 |
| phase_margin_deg | 65.86 | 69.63 | 63.46 |
| fc_over_fref | 0.0218 | 0.0184 | 0.0216 |
| zero_hz | 3.788e+05 | 2.871e+05 | 5.102e+05 |
| pole_hz | 1.275e+07 | 1.4e+07 | 1.391e+07 |
| lock_time_us | 9.4 | 9.67 | 9.37 |
| steps_us | 7.73 | 7.73 | 7.73 |
| search_us | 3.77 | 3.77 | 3.77 |
| acquire_us | 0.39 | 0.66 | 0.36 |
| residual_offset_mhz | 21.12 | 22.84 | 20.03 |
| spur_dbc | -61.49 | -57.33 | -63.43 |
| spur_2_dbc | -67.78 | -63.47 | -69.75 |

### Loop bench at each corner

The whole loop on transistors takes about 5 s of CPU for each simulated
nanosecond, so about 90 minutes a corner, which is beyond the bench's time
limit. The loop bench therefore runs the two runs that the specification
allows in its place. It first runs the logic's band search on transistors at
vmid (only the bands that the search visits), fits f(vctrl) at the band it
keeps from five points of the oscillator bench, and reads the clocks block's
frequency and first feedback edge at two vctrl 50 mV apart about the lock
point. The settling run starts from that band and vctrl with the feedback
0.5 ns late, with a behavioural oscillator and divider fitted to those
benches (a quadratic f(vctrl) and the divider's delay from tank to fb) and
the bias, PFD, pump and filter on transistors. The ten-cycle run has every
block on transistors: the oscillator runs 80 ns before the divider's reset is
released, as in the clocks-block runs, and the reference starts 0.3 ns before
the first feedback edge (doc/notes/loop-ten-cycle-start.md). The two runs go
side by side. The divider bench is driven at the tank's common mode and peak
from the kept band's own search run.

locked is 1 when the settling run is locked, every feedback period of the
transistor run holds 32 oscillator cycles, and its error shrinks: the mean of
its last three errors is at most 0.8 of the first and has moved towards zero.
The lock rule of a run is that over the last 20 reference cycles every
reference edge has a feedback edge, the phase error moves by at most 20 ps
peak to peak, its mean is within 100 ps, and every feedback period is within
20 ps of 10 ns. settle_us is the time from the first reference edge after
which the error stays within 10 ps of its final mean. model_error_pct is the
worse of two parts. Each part is the largest difference between the model's
phase error and a run's at each reference edge, as a share of that run's first
error less the settling run's final mean, with the model started from the same
step about its own static error. One part is scored over the settling run, the
other over the ten cycles on transistors (doc/model.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settle_locked | 1 | 1 | 1 |
| settle_us | 0.9400 | 1.3300 | 0.9000 |
| static_phase_error_ps | -29.92 | -46.45 | -14.26 |
| phase_error_spread_ps | 1.30 | 3.97 | 2.14 |
| model_error_pct | 8.97 | 12.20 | 5.97 |
| transistor_count_min | 32 | 32 | 32 |
| transistor_count_max | 32 | 32 | 32 |
| transistor_correction | 1 | 1 | 1 |
| transistor_first_error_ps | 79.68 | 417.43 | 242.94 |
| transistor_last_error_ps | -67.35 | 21.59 | -16.69 |
| band | 17 | 22 | 10 |
| power_mw | 33.521 | 29.046 | 37.140 |
| iq_phase_deg | 90.81 | 90.22 | 91.33 |
| q_lags | 1 | 1 | 1 |
| duty_i_pct | 49.20 | 51.26 | 50.08 |
| duty_q_pct | 49.20 | 51.26 | 50.07 |
| duty_i_clkbuf_pct | 56.63 | 60.01 | 58.18 |
| duty_q_clkbuf_pct | 56.63 | 60.03 | 58.18 |
| kvco_mhz_per_v | 129.76 | 114.07 | 121.98 |
| clock_kvco_mhz_per_v | 134.00 | 116.20 | 122.40 |
| vctrl_cap_pf | 0.969 | 0.700 | 1.095 |
| icp_ua | 290.74 | 233.48 | 365.60 |
| icp_mismatch_pct | 0.494 | 0.582 | -0.371 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 840.2 | 1055.9 | 688.6 |
| vctrl_lock_v | 0.8463 | 0.8743 | 0.9035 |
| first_feedback_ns | 45.264 | 45.747 | 45.303 |

iq_phase_deg and the duty cycles are read at clk_i and clk_q, which carry
a clkbuf_16 input and the 100 fF wire estimate each, without mismatch; the
clkbuf_16 outputs' duty is printed beside them and gates nothing. The
specification's duty and I/Q rows are judged by the duty and quadrature
benches under mismatch.

Every corner locks, and Kvco at the lock vctrl is 114 to 130 MHz/V from
the oscillator bench and 116 to 134 MHz/V from the clocks block at tt, ss and
ff, within the plan's 100 to 150 MHz/V (doc/notes/qvco-kvco-corners.md gives
it over the whole lock window at five points, with the five-bit trim of that
time). The static phase error (behavioural settling run) is set by charge
that the pump injects and shares at its switch edges, which the loop cancels
by holding DN longer than UP (doc/notes/pump-static-phase.md). Power rose
from 24.8 mW to 32.9 mW at tt when the output buffers took over their 100 fF
wire loads (design review W-4), and to 33.5 mW with the low-Vt buffer stages
that hold the duty cold; it reads 37.1 mW at ff, where no power row applies.
In the CI run the loop bench started 35 minutes after the spec checks, behind
the tuning, blocks, quadrature and duty benches, and took 28 to 33 minutes a
corner, two ngspice at a time, with the extracted bank in both tanks.

### Trim, quadrature and duty benches

The trim bench runs the QVCO with its bias block and the extracted bank in
both tanks, without mismatch, at the band nearest 3.2 GHz with vctrl at
VDD/2. It adds 2.5 fF to each node of tank I against an otherwise equal run
and prints the sensitivity S (the I/Q phase change over dC/C, with C from
the frequency and the coil), runs codes +63 and -63, sweeps the bank's
capacitance over every code by AC, and prints the range in % of C, the
largest step in degrees (the largest capacitance step times the steepest
slope measured), whether the code is monotonic, and the largest voltage on
each core and trim varactor and between any two terminals of each band
switch over a cycle, at that band and at band 31. In the CI run on the
extracted bank S was 46.2, 24.7 and 62.6 rad at tt, ss and ff, the range
0.671, 0.668 and 0.626 % of the tank capacitance a node, the largest step
0.29, 0.15 and 0.36°, the code monotonic, and the varactors saw at most
1.41 V against the kit's 2.071 V. An open band switch saw 2.35 V at tt and
2.46 V at ff, against the kit's 1.95 V (listed in `signoff/pending`). S on
the schematic bank is in doc/notes/qvco-sensitivity.md. The bench took 517
to 637 s of wall time a corner in CI, on two ngspice runs.

The quadrature bench runs the clocks block with the bias cell and the
extracted bank in both tanks at the corner's lock band and a held vctrl,
with a clkbuf_16 input and 100 fF on clk_i and clk_q, under 8 mismatch
samples at tt and ss. In one ngspice run a sample it reads the lag of clk_q
behind clk_i over 8 cycles from 42 ns at tt and 36 ns at ss, at code 0, at a
probe code of the sign that lowers the error (16 to 24 codes), and at the
code that the slope between the two predicts, and keeps the best. Every
bench run writes the bank's multi-finger varactors with the kit's vm, so
that their mismatch is averaged over the drawn fingers
(doc/notes/bank-trim-mismatch.md). In the CI run a sample took 315 to
715 s of CPU with every core busy, over the 6 minutes that the plan gives it
in all but one sample.

The duty bench runs each sample twice in one run folder: a 26 ns run of the
QVCO with the bias cell, both extracted banks and the dividers at band 16,
which measures each tank's common mode and peak swing, then the two output
buffers with the bias cell, driven at those levels through 175 Ω a side by
3.2 GHz sines, each output carrying a clkbuf_16 input and 100 fF. It reads
the duty at clk_i and clk_q from 16 to 20 ns, fails where an output drops a
pulse, and prints the clkbuf_16 outputs' duty (53 to 72 %) as figures that
gate nothing. A sample takes about 1 minute of CPU. The buffer's
self-biased inverter and second stage are low-Vt devices, the second a
replica of the first, so the duty holds at ss, 1.71 V and -40 °C
(doc/notes/c2c-slow-cold-mismatch.md).

### Whole loop on transistors

`make loop-whole CORNER=tt` runs every block on transistors from the band
that the search on transistors keeps (16), at the clocks block's lock vctrl
(0.971 V), with the oscillator running 40 ns before the divider's reset is
released, for 950 ns with a 5 ps largest step and `.option bypass=1`. It ran
once at tt, on the cells before the 0.25 µm varactor fingers, the coupling
gate resistors and the c2c mirror change, beside a CI run and at lower
priority, and its deck took 4595 s of wall time. It has not been run on the
present cells. It printed:

| Figure | Value |
|---|---|
| locked | 1 |
| initial_phase_error_ps | 513.1 |
| settle_us | 0.65 |
| static_phase_error_ps (mean of the last 20 cycles) | -83.6 |
| phase_error_spread_ps (last 20 cycles) | 8.8 |
| fb_period_error_ps | 2.26 |
| count_min / count_max | 32 / 32 |
| model_error_pct (model against this run) | 18.55 |
| power_mw | 24.39 |
| iq_phase_deg, q_lags | 90.15, 1 |
| duty_i_pct / duty_q_pct (clkbuf_16 outputs, no mismatch) | 48.51 / 48.55 |

The first feedback edge came 0.26 ns later than the clocks-block runs
predicted, so the run started 0.51 ns late rather than 0.25 ns. The error
falls to about -120 ps by 0.4 µs and then creeps towards -84 ps over the rest
of the run, a slower tail than the settling run shows (static -33 ps), which
points at a drift that the behavioural oscillator does not have, such as vvar
still settling (it is within 1 mV only about 45 ns after the start, and later
at ss). The run has not been made at ss or ff. `doc/plots/lock_tt.png`, made
by `scripts/plot_loop.py` from this run's trace, shows vctrl and the phase
error against time.

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each row of the specification |
| ngspice 45 | every simulation |
| the SKY130 kit under `$PDK_ROOT` (sky130A) | device models and the standard cells that the divider, PFD and drivers use |
| Tcl 8.6 with tcltest, make | the bench scripts and the tests |
| Python 3 with NumPy 2.4.6 and SciPy 1.17.1 | the loop model and its tests (`scripts/install.sh` installs the pinned versions) |
| Icarus Verilog 13, Verilator | the logic bench, its reset test and the lint |
| Magic 8.3 with the kit's sky130A technology | draws, checks and extracts the tank bank (`make layout`, `make bank-drc`) |
| matplotlib | the lock plot only (`make plots`) |
| KLayout's Python module (`$PYTHON_EXE`) | the layout plot only (`scripts/plot_layout.py`) |

`signoff run signoff/himqo.toml` and `signoff run signoff/bank.toml` each end
with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, with its reason.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first draws and
extracts the bank and runs the main job, the loop bench at tt. The second runs
the tests: it draws and extracts the bank, runs the unit tests of the
measurement code, the search, the model and the bank's network reduction, the
bank's DRC check in Magic, and then the whole sign-off of every configuration
in `signoff/` (`bank.toml`, then `himqo.toml`).

```
sh scripts/install.sh && make loop
sh scripts/install.sh && make test
```

CI (`time bash .ci/run` on a clean clone, with an empty HOME and the locked
limits' source folder beside it) took 5169 s of wall time (86.1 minutes) and
505 minutes of CPU (user and system) on this 8-core machine, exit 0: 4074 s
for the spec checks of `signoff/himqo.toml` and 1032 s for its three faults,
with the bank's configuration, the layout and the unit tests taking under 2
minutes. That is under the 120 minutes that a landing allows, and over the 75
minutes that CI is held to and the 30-minute aim. Against the plan's budget
of about 500 CPU-minutes it spent 505.

| Bench | Runs | Wall time in the CI run | CPU a run |
|---|---|---|---|
| tuning | tt, ss, ff, ss at -40 °C | 18 to 20 minutes each, all four at once | two ngspice runs |
| blocks | tt, ss, ff | 20 to 21 minutes each, at once | two ngspice runs, about 20 CPU-minutes |
| quadrature | 8 samples at tt and ss | two waves of 8 | 315 to 715 s |
| duty | 8 samples at tt, ss, ff and ss at -40 °C | about 10 minutes in all, between other benches | about 1 minute |
| loop | tt, ss, ff | 28 to 33 minutes, started 35 minutes in | two ngspice runs |
| trim | tt, ss, ff | 517 to 637 s | two ngspice runs |
| faults | the filter fault reruns blocks at 3 corners, the buffer fault reruns duty, the logic fault the logic bench | 1032 s in all | |

signoff queues the benches in the order of the specification's rows, so the
loop bench, the longest, starts only once the quadrature and duty samples are
under way, and the filter fault's blocks reruns follow the spec checks. The
benches run about twice as many ngspice processes as there are cores, which
stretches every run (a blocks corner takes 10 minutes beside two other benches
and 20 in CI).

Other targets:

| Target | What it runs |
|---|---|
| `make tuning CORNER=ss` | the tuning bench (coverage in both modes) at one corner |
| `make blocks CORNER=ss` | the blocks bench and the model at one corner |
| `make logic` | the logic bench, its reset test and the lint |
| `make layout` | draws the bank (`layout/bank.tcl`), extracts it with wire and via resistance and reduces the network, in `build/layout/` |
| `make bank` | `signoff run signoff/bank.toml`, the drawn bank alone |
| `make bank-drc` | Magic's full rules on the bank, with the kit deck's varactor marker judged apart (`scripts/bank_drc.tcl`) |
| `make bench BENCH=osc_tune CORNER=ss` | one block bench at one corner, in `build/bench/BENCH/CORNER` |
| `tclsh scripts/duty.tcl tt seed=3` | the duty bench at one corner and mismatch sample, outside signoff |
| `make quadrature` | the quadrature bench's 16 mismatch samples at tt and ss with the extracted bank |
| `make trim CORNER=ff` | the trim bench (S, trim range and step, device voltages) at one corner |
| `make duty CORNER=ss` | the duty bench's 8 mismatch samples at one corner |
| `tclsh scripts/quadrature.tcl tt seed=3` | the quadrature bench and its trim search at one corner and sample, on the schematic cells |
| `tclsh scripts/runbench.tcl osc_mode tt mode=-1 band=0` | one bench with its `.param` defaults replaced (also `temp=`, `vdd=` and `dir=`) |
| `make behavioural` | the behavioural loop that first sized the filter (model figures) |
| `make loop-whole CORNER=tt` | the whole loop on transistors at one corner (about 80 minutes) |
| `make plots` | the lock plot from the last `make loop-whole` run at tt (needs matplotlib) |
| `make tables` | the measured tuning tables in `tests/cases/` at tt, ss and ff on the extracted bank, which the logic bench reads (about 15 minutes) |
| `make slips` | the logic bench on copies of `rtl/` with each planted slip of `tests/slips/` and the logic fault; fails if one is not caught |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file. The leaf blocks are listed cells; `qvco`, `clocks` and `himqo` are the parents |
| `benches/` | plain ngspice decks: one bench a block, the loop decks and the behavioural loop |
| `scripts/` | the sign-off script `pll.tcl` (benches blocks and loop), the logic bench, the bench runner, measurements and the band search |
| `rtl/` | the control logic in SystemVerilog, and its testbenches in `rtl/tb/` |
| `model/` | the Python loop model (doc/model.md) |
| `layout/` | the Magic Tcl script that draws the bank of one tank |
| `signoff/` | the two configurations (`himqo.toml` for the PLL, `bank.toml` for the drawn bank), the locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, the planted faults of the sign-off in `tests/faults/` and the logic slips of `make slips` in `tests/slips/` |
| `doc/` | the datasheet, the design review, the logic and model pages, design notes and plots |
