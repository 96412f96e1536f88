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
oscillator and divider up to 800 MHz are behavioural and fitted at that
corner to the oscillator, clocks-block and divider benches, with the bias,
PFD, pump, filter and divide-by-8 on transistors. "Model" figures come from
the Python models in `model/`, fed with the benches' figures at that corner;
the jitter figures are estimates from simulated sensitivities and device
noise. `tuning`, `blocks`, `loop`, `noise`, `bias`, `trim`, `quadrature`,
`duty` and `logic` are the sign-off benches; other
names are block benches (`make bench BENCH=NAME CORNER=C`). Rows of the
specification that are not met or not built yet are listed in
`signoff/pending`.

| Row | Figure at tt / ss / ff | Specification | Run | Source |
|---|---|---|---|---|
| osc_low: lowest band at 0.45 V, worse of both modes | 2.905 / 2.788 / 3.034 GHz | at most 3.12 GHz | `tuning` | schematic |
| osc_high: highest band at VDD - 0.45 V | 3.533 / 3.419 / 3.650 GHz | at least 3.28 GHz | `tuning` | schematic |
| osc_overlap: least overlap of adjacent bands | 64.7 / 51.7 / 71.4 MHz | at least 10 MHz | `tuning` | schematic |
| osc_high_ss_cold: highest band at ss, 1.71 V, -40 °C | 3.449 GHz | at least 3.28 GHz | `tuning` at ss, -40 °C | schematic |
| loop_bandwidth | 2.181 / 2.039 / 2.213 MHz | 1.5 to 3 MHz | `blocks` | model |
| phase_margin | 66.6 / 69.4 / 63.3° | at least 55° | `blocks` | model |
| lock_time: enable to lock, search included | 9.42 / 9.55 / 9.35 µs | at most 20 µs | `blocks` | model |
| ref_spur (stretch -45 dBc) | -61.0 / -56.6 / -64.2 dBc | at most -42 dBc | `blocks` (ripple of the PFD, pump and filter in lock, simulated Kvco) | schematic ripple, model sideband |
| jitter, 10 kHz to 50 MHz | 0.532 / 0.581 / 0.601 ps | at most 1.5 ps | `noise` | model estimate |
| jitter by source: oscillator, pump, R1, reference (assumed), bias, dividers, buffers | tt: 0.085, 0.433, 0.080, 0.089, 0.247, 0.107, 0.039 ps; ss: 0.087, 0.501, 0.097, 0.083, 0.193, 0.153, 0.044 ps; ff: 0.137, 0.383, 0.056, 0.085, 0.424, 0.069, 0.033 ps | none | `noise` | model estimate |
| phase noise at 1 MHz, free running (reported) | -106.9 / -110.3 / -102.9 dBc/Hz | none | `noise` | model estimate |
| jitter-power figure of merit, 10 log10(jitter² · power) (reported) | -231.1 / -231.2 / -229.3 dB | none | `noise`, with the power of the blocks it simulates (27.6 / 22.6 / 32.6 mW) | model estimate |
| lock_typical, lock_corners | 1 / 1 / 1 | at least 1 | `loop` | behavioural settling run and schematic ten-cycle run |
| power: supply power in lock at tt | 33.61 mW | at most 36 mW | `loop` at tt, ten-cycle run | schematic |
| model_agreement: phase-step responses, the worse of the model against the settling run and against the ten cycles on transistors | 5.72 / 8.70 / 12.15 % (settling part 5.49 / 6.94 / 4.28 %, ten-cycle part 5.72 / 8.70 / 12.15 %; from the loop bench's runs at each corner after the first-edge fix, see below) | at most 20 % | `loop` | model against behavioural and schematic |
| logic_bench, logic_cases, logic_reset | 0 failures, 81 cases, 0 unknowns | 0, at least 6, 0 | `logic` | Icarus |
| Kvco at the band the search keeps, at its lock vctrl | 129 / 126 / 124 MHz/V | 100 to 150 MHz/V (plan) | `blocks` | schematic |
| duty_i: clk_i duty, 8 mismatch samples, untrimmed | 48.67 to 49.72 / 49.75 to 52.73 / 49.53 to 50.35 % | 47 to 53 % | `duty` | schematic |
| duty_q: clk_q duty, 8 mismatch samples, untrimmed | 48.01 to 49.42 / 49.01 to 52.37 / 49.29 to 50.26 % | 47 to 53 % | `duty` | schematic |
| duty_i_ss_cold, duty_q_ss_cold: at ss, 1.71 V, -40 °C (project rows) | 49.80 to 52.01 %, 49.31 to 51.74 % | 47 to 53 % | `duty` at ss, -40 °C | schematic |
| iq_error: I/Q error at clk_i and clk_q after trim, 8 samples (tt / ss) | 0.008 to 0.167 / 0.009 to 0.224° | at most 1.5° | `quadrature` | schematic |
| iq_error_untrimmed (reported) | 0.92 to 5.97 / 0.12 to 3.74° | none | `quadrature` | schematic |
| tail_settle, tail_settle_ss_cold: worst tail current's error at 1.3 µs (project rows, tt / ss / ss at -40 °C) | 0.0005 / 0.0003 / 0.0012 % | at most 0.5 % | `bias` | schematic |
| trim_range: I-Q capacitance at code ±63 (project row) | 0.668 / 0.672 / 0.625 % of the tank capacitance | at least 0.6 % | `trim` | schematic |
| trim_step: largest I/Q step between adjacent codes (project row) | 0.30 / 0.15 / 0.41° | at most 0.5° | `trim` | schematic |
| trim_monotonic (project row) | 1 / 1 / 1 | 1 | `trim` | schematic |
| iq_sensitivity S (project row, reported) | 49.0 / 25.0 / 70.5 rad | none | `trim` | schematic |
| vmax_core_varactor, vmax_trim_varactor (project rows, tt / ff) | 0.85 / 0.85 V, 1.37 / 1.40 V | at most 2.071 V | `trim` | schematic |
| vmax_band_switch (project row, tt / ff) | 1.82 / 1.90 V (a closed switch, gate at VDD; an open one 1.54 / 1.65 V) | at most 1.95 V | `trim` | schematic, extracted bank |
| qlead_bands (project row) | 0 / 0 / 0, and 0 at ss, -40 °C | at most 0 | `tuning` | schematic |
| bank_q: Q of one tank's bank at 3.2 GHz, band 0 | 46.8 / 34.1 / 69.1 | at least 30 | `bank` of `signoff/bank.toml` | extracted |
| Bank area and wiring capacitance | 44834 µm², 1474 fF | none | `signoff/bank.toml` (lvs, pex) | extracted |

The figures above come from the clean-clone CI run of this tree (CI
below), whose transients ran on KLU (doc/notes/klu-solver.md).
`signoff run signoff/himqo.toml` ended `SIGNOFF OPEN` with only the logic's
flow rows open, and `signoff run signoff/bank.toml` ended `SIGNOFF OPEN` on
one 'tool:' row: the kit's Magic deck marks every trim varactor gate, which
`make bank-drc` judges in its place (doc/notes/bank-varactor-drc.md).
Against the figures that this table gave before, from runs on the default
solver, the jitter moved by at most 1 fs, the coverage and loop rows by
at most 0.2 %, and the reference spur by up to 0.85 dB at ff (-63.3 to
-64.2 dBc, where the earlier figure came from the cells before the pump's
bias filters). In that CI run the ten-cycle part of model_agreement at tt
went from 8.29 to 16.86 %: one of the two clocks-block runs that predicted
the first feedback edge started its divider one oscillator period later,
so the ten cycles on transistors started from 47 ps of phase error instead
of about 230 ps, and the same few picoseconds of difference were a larger
share of that smaller step (doc/notes/loop-first-edge-slip.md). The loop
bench now reads that edge from a run of the ten-cycle deck itself; its
runs at each corner on this tree (`signoff sim signoff/himqo.toml loop
--corner tt`, then ss and ff, schematic, on KLU) give the model_agreement
figures in the table, 5.72 / 8.70 / 12.15 %, and the table in the section
on the loop bench below. Against the CI run they lock at every corner, the
static phase error moved by at most 0.02 ps, the power at tt by 0.011 mW
and settle_us by 0.01 to 0.02 µs. The duty at ss reaches 52.73 %, 0.27 % inside its limit. The tail filters' new
devices draw their own mismatch, so the quadrature samples differ from the
CI run before (untrimmed 0.92 to 5.97° at tt against 0.20 to 9.31°), and
their switches and capacitor moved S at ff from 62.5 to 70.5 rad and the
trim's largest step there from 0.36 to 0.41°. The pump's UP/DN mismatch at
ss, 1.71 V and -40 °C reads 2.52 % at 2 ns of skew against the plan's 2 %
(doc/notes/pump-slow-cold.md, listed in `signoff/pending`).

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
| f_low_ghz | 2.9049 | 2.7875 | 3.0337 | 2.7944 |
| f_high_ghz | 3.5327 | 3.4189 | 3.6495 | 3.4490 |
| overlap_mhz | 64.68 | 51.72 | 71.44 | 58.63 |
| f_low_qlag_ghz | 2.9049 | 2.7875 | 3.0337 | 2.7944 |
| f_high_qlag_ghz | 3.5327 | 3.4189 | 3.6495 | 3.4490 |
| overlap_qlag_mhz | 64.68 | 51.72 | 71.44 | 58.63 |
| bands_held_qlead | 0 | 0 | 0 | 0 |
| pairs_judged_qlead | 0 | 0 | 0 | 0 |

The Q-leading sweep held no band at any corner: a start towards that mode
falls into the Q-lagging mode within 20 ns, because the coupling gate
resistors make Q lagging the only mode that holds
(doc/notes/qvco-leading-mode.md). Coverage is therefore the Q-lagging
mode's, and no Q-leading figure is printed. The bench runs only the first
four points of the Q-leading sweep, since a sweep that has left that mode
holds no band at both ends (CPU ledger below); the whole sweep still runs if
the fourth point holds the Q-leading mode. The figures moved in the fourth
digit from the CI run before with the tail filters' devices.

### Blocks bench at each corner

The blocks bench runs the logic's band search on transistors at vmid: band
16 first, then two bands at a time (the band that the count points to and the
one it would try next). A step whose band the bands measured so far predict
more than half a band's spacing, for each band of distance, beyond the count's
threshold is decided by that prediction and not measured; the band kept and
its checked neighbour are always measured. On 15 band tables, linear and
curved, the search keeps the band that it keeps with every band measured
(tests/search.test). At the band it keeps it reads two more points of f(vctrl), the
capacitance on vctrl (25 mV ramps of 40 ns), the PFD-driven pump current, the
filter and the divider's delay in parallel. It then runs the PFD, pump and
filter in lock with that capacitance, and the model, which takes the band
spacing from the kept band and its checked neighbour. The band runs take 6 ps
steps with the trapezoidal rule's frequency warping mapped back, and the
capacitance run 4 ps (doc/notes/oscillator-run-step.md). In the CI run it
took 12 to 20 minutes a corner at lower priority beside the loop bench, and
about 12 minutes of CPU a corner (ledger below). The divider's delay is
about 10 ps shorter than in the CI run before, because the divide-by-8 now
drives fb with buf_4 (doc/notes/loop-feedback-edge.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 17 | 23 | 10 |
| vctrl_lock_v | 0.9039 | 0.7842 | 0.9515 |
| kvco_mhz_per_v | 128.77 | 126.28 | 124.15 |
| vctrl_cap_pf | 0.878 | 0.684 | 1.112 |
| divider_ok | 1 | 1 | 1 |
| icp_ua | 291.07 | 233.76 | 365.95 |
| icp_mismatch_pct | 0.266 | 0.345 | -0.561 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 831.0 | 1048.6 | 678.9 |
| static_phase_ns | -0.0212 | -0.0394 | -0.0219 |
| up_width_ps | 703.2 | 924.8 | 586.2 |
| dn_width_ps | 728.6 | 968.6 | 611.4 |
| vctrl_ripple_mv | 22.34 | 28.41 | 21.6 |
| bandwidth_mhz | 2.182 | 2.039 | 2.21 |
| phase_margin_deg | 66.64 | 69.41 | 63.33 |
| fc_over_fref | 0.0218 | 0.0204 | 0.0221 |
| zero_hz | 3.788e+05 | 2.871e+05 | 5.102e+05 |
| pole_hz | 1.389e+07 | 1.427e+07 | 1.372e+07 |
| lock_time_us | 9.41 | 9.55 | 9.35 |
| steps_us | 7.73 | 7.73 | 7.73 |
| search_us | 3.77 | 3.77 | 3.77 |
| acquire_us | 0.4 | 0.54 | 0.34 |
| residual_offset_mhz | 21.23 | 22.55 | 19.6 |
| spur_dbc | -60.93 | -56.49 | -63.33 |
| spur_2_dbc | -67.21 | -62.7 | -69.64 |

### Loop bench at each corner

The whole loop on transistors takes about 5 s of CPU for each simulated
nanosecond, so about 90 minutes a corner, which is beyond the bench's time
limit. The loop bench therefore runs the two runs that the specification
allows in its place. It first runs the logic's band search on transistors at
vmid (only the bands that the search visits and cannot decide from the bands
measured so far), reads f(vctrl) at the band it
keeps at four more points within 0.25 V of its estimated lock vctrl, and
reads the clocks block's frequency at two vctrl 50 mV apart about the lock
point. The settling run starts from that band with the
feedback 0.5 ns late. Its oscillator is behavioural and locks where the
clocks block does, with the clocks block's gain there and the curvature of
the oscillator bench's five points. Its divider is behavioural up to the
800 MHz clock, and the divide-by-8 runs on transistors, so fb reaches the
detector through the cell's own output buffer and load, as in the PLL
(doc/notes/loop-feedback-edge.md). The bias, PFD, pump and filter are on
transistors. The ten-cycle run has every block on transistors: the
oscillator runs 80 ns before the divider's reset is released, as in the
clocks-block runs, vctrl is held at the clocks block's lock until 0.5 ns
before the first reference edge, and the reference starts 0.3 ns before a
feedback edge (doc/notes/loop-ten-cycle-start.md). The run finds that edge
itself: it stops on the first feedback edge after the reset, answers it at
once with one early reference edge under the hold, and starts the reference
0.3 ns before the next one, because an edge interpolated between the
clocks-block runs can be a whole oscillator period off
(doc/notes/loop-first-edge-slip.md). The clocks-block runs stop half a
nanosecond before the reset, since the loop bench reads only their
frequency. The tail filters
stay shorted in both runs, as they are until Lock. The two runs go side by
side. The divider bench is driven at the tank's common mode and peak from the
kept band's own search run, and the pump bench holds vctrl at the lock level.

locked is 1 when the settling run is locked, every feedback period of the
transistor run holds 32 oscillator cycles, and its error shrinks: taken from
the settling run's lock phase, the mean of its last three errors is at most
half of the first and has moved towards the lock phase. The lock rule of a
run is that over the last 20 reference cycles every reference edge has a
feedback edge, the phase error moves by at most 20 ps peak to peak, its mean
is within 100 ps, and every feedback period is within 20 ps of 10 ns.
settle_us is the time from the first reference edge after which the error
stays within 10 ps of its final mean. model_error_pct is the worse of two
parts. Each part is the largest difference between the model's phase error
and a run's at each reference edge, as a share of that run's first error less
the settling run's final mean, with the model started from the same step
about its own static error and from the run's own start offset (Kvco times
vctrl's mean over the nanosecond before the first edge, less the lock
vctrl). One part is scored over the settling run, the other over the ten
cycles on transistors (doc/model.md). The model takes Kvco at the lock vctrl
from the clocks block and Icp from the pump bench at the lock vctrl.

The table comes from the loop bench's runs on this tree after the
first-edge fix (`signoff sim signoff/himqo.toml loop --corner C` at tt, ss
and ff; schematic, transients on KLU), not from the CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settle_locked | 1 | 1 | 1 |
| settle_us | 1.0700 | 1.1600 | 0.8700 |
| static_phase_error_ps | -30.25 | -50.28 | -18.13 |
| phase_error_spread_ps | 0.35 | 0.73 | 0.15 |
| model_error_pct (the worse part) | 5.72 | 8.70 | 12.15 |
| model_error_settle_pct | 5.49 | 6.94 | 4.28 |
| model_error_transistor_pct | 5.72 | 8.70 | 12.15 |
| transistor_count_min | 32 | 32 | 32 |
| transistor_count_max | 32 | 32 | 32 |
| transistor_correction | 1 | 1 | 1 |
| transistor_first_from_lock_ps | 250.48 | 256.67 | 248.24 |
| transistor_tail_from_lock_ps | 53.93 | 75.35 | 37.93 |
| transistor_tail_share | 0.215 | 0.294 | 0.153 |
| start_offset_transistor_mhz | -1.088 | -0.179 | 1.022 |
| band | 17 | 23 | 10 |
| power_mw | 33.609 | 29.096 | 37.197 |
| iq_phase_deg | 90.82 | 90.23 | 91.47 |
| q_lags | 1 | 1 | 1 |
| duty_i_pct | 49.20 | 51.28 | 50.08 |
| duty_q_pct | 49.21 | 51.28 | 50.08 |
| duty_i_clkbuf_pct | 56.63 | 60.02 | 58.19 |
| duty_q_clkbuf_pct | 56.64 | 60.02 | 58.19 |
| kvco_mhz_per_v | 125.11 | 121.46 | 118.18 |
| clock_kvco_mhz_per_v | 134.00 | 129.20 | 130.80 |
| vctrl_cap_pf | 0.878 | 0.684 | 1.112 |
| icp_ua | 291.08 | 234.21 | 366.29 |
| icp_mismatch_pct | 0.728 | 0.328 | 0.208 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 831.0 | 1048.6 | 678.9 |
| vctrl_lock_v | 0.8949 | 0.7952 | 0.9327 |
| first_feedback_ns | 85.152 | 85.648 | 85.340 |

iq_phase_deg and the duty cycles are read at clk_i and clk_q, which carry
a clkbuf_16 input and the 100 fF wire estimate each, without mismatch; the
clkbuf_16 outputs' duty is printed beside them and gates nothing. The
specification's duty and I/Q rows are judged by the duty and quadrature
benches under mismatch.

Every corner locks, and Kvco at the lock vctrl is 118 to 125 MHz/V from the
oscillator bench's fit and 129 to 134 MHz/V from the clocks block at tt, ss
and ff, within the plan's 100 to 150 MHz/V (doc/notes/qvco-kvco-corners.md).
The static phase error (settling run) is set by charge that the pump injects
and shares at its switch edges, which the loop cancels by holding DN longer
than UP (doc/notes/pump-static-phase.md), and by the fb edge at the
detector. With fb through the divide-by-8's own buf_4 it reads -30.3, -50.3
and -18.1 ps; with the buf_1 that the cell had before, the settling run at ss
locked with fb 113 ps early, outside the bench's 100 ps rule
(doc/notes/loop-feedback-edge.md). The ten cycles start -1.09, -0.18 and
1.02 MHz off, from vctrl's mean over the nanosecond before their first edge
against the clocks block's lock, which the model takes as its start offset,
and their last three errors keep 0.22, 0.29 and 0.15 of the first from the
lock phase. Power reads 33.6 mW at tt and 37.2 mW at ff, where no power row
applies. The three runs, side by side with nothing else running, took 40 to
44 minutes a corner, two ngspice at a time; in the same runs the clocks-block
runs took about twice the CPU that they took in the CI run, so the machine
ran slower than then. In every corner the ten-cycle run's first feedback
edge landed within 0.1 ps of the first-edge run's, so none ran twice.

A held-out start, `make loop-neighbour CORNER=ff` (band 11, the checked
neighbour of the kept band 10, with fb 0.5 ns early and 0.3 ns early in the
ten cycles), was run once before the CI run on this tree's cells. It locked
(settling 0.84 µs, static -18.7 ps, the ten cycles' tail 0.46 of their first
error from lock), and the model read 18.87 % against the settling run and
11.21 % against the ten cycles, within the row's 20 %. vctrl falls from the
band's lock at 0.808 V to about 0.705 V there, and the model with the linear
Kvco alone had read 27.63 % and 16.93 % on the run before the pump's bias
filters (23.95 % and 16.50 % on these cells). The model now takes the
curvature of f(vctrl) from the oscillator bench's fit, as the settling run's
oscillator does (doc/notes/model-curvature.md).

### Noise bench at each corner

Every jitter and phase-noise figure here is an estimate from simulated
sensitivities and device noise, not a measured random jitter: ngspice's
devices are silent in transient. The noise bench finds its own band near
3.2 GHz from one run and the bank's AC sweep, as the trim bench does, and its
vctrl for 3.2 GHz. It kicks the QVCO with 24 small charges in one transient
(8 on the tanks, 4 on each tail's common node, 2 on each slow node: vctrl,
vvar and the tail gates) and reads each kick's phase shift against an
unkicked run beside it, which gives the impulse sensitivity function of each
node. It takes the devices' white and flicker noise at 16 bias points of the
cycle from .noise with the default solver, and combines them with the
sensitivity (white noise through its rms, flicker up-converted through its
mean, which is an upper estimate). The slow nodes are read as frequency
sensitivities. The pump's noise comes from .noise of the pump with its
switches on, weighted by the share of the reference period that UP and DN
conduct in lock; the filter's R1 from the filter; the dividers' and buffers'
noise from .noise at their switching points, as jitter through their slopes;
and the reference is the assumed one of -140 dBc/Hz at 10 kHz with a
-155 dBc/Hz floor. model/noise.py shapes each source by the loop's transfer
at that corner, from the bench's own Kvco, Icp, R1, C1 and C2, and integrates
from 10 kHz to 50 MHz. fom_db is 10 log10 of jitter squared (s²) times
power (mW), with the power of the blocks that the bench simulates (the QVCO,
the divider chain with one output buffer, the bias, PFD and pump; the Q
buffer, the matched load and qorder are not counted, so the figure is
slightly optimistic).

| Figure (model estimate) | tt | ss | ff |
|---|---|---|---|
| band | 18 | 23 | 11 |
| vctrl_lock_v | 0.7713 | 0.7842 | 0.8291 |
| kvco_mhz_per_v | 133.64 | 126.28 | 106.69 |
| kvco_kick_mhz_per_v | 106.42 | 117.92 | 79.22 |
| vctrl_cap_pf | 0.884 | 0.738 | 0.988 |
| icp_ua | 291.07 | 233.76 | 365.95 |
| up_width_ps | 712.7 | 934.9 | 595.1 |
| dn_width_ps | 715.1 | 939.6 | 596.6 |
| jitter_ps | 1.828 | 2.292 | 1.462 |
| jitter_vco_ps | 0.08501 | 0.08659 | 0.1369 |
| jitter_pump_ps | 1.814 | 2.28 | 1.429 |
| jitter_r1_ps | 0.08038 | 0.09734 | 0.05625 |
| jitter_ref_ps | 0.08868 | 0.08303 | 0.08457 |
| jitter_bias_ps | 0.1224 | 0.08289 | 0.2416 |
| jitter_div_ps | 0.1072 | 0.1531 | 0.06882 |
| jitter_buf_ps | 0.03936 | 0.04387 | 0.03319 |
| pn_100khz_dbc | -73.45 | -78.39 | -68.17 |
| pn_1mhz_dbc | -112.9 | -115.5 | -108.1 |
| pn_10mhz_dbc | -141.9 | -141.7 | -139.7 |
| power_mw | 27.55 | 22.58 | 32.62 |
| fom_db | -220.4 | -219.3 | -221.6 |
| cpu_s | 702 | 699 | 716 |

The figures come from the CI run below. kvco_kick_mhz_per_v is the gain that the kicks on vctrl read, 6 to 26 % below the band points' value, which the jitter uses.

The pump's output groups copy one 25 µA unit twelve times at code 3, so the
noise of its reference loop and replica reached vctrl with 22 dB of gain and
set 1.81 of the 1.83 ps at tt in the CI run before this one. Each group's gate
now sits behind 4.8 MΩ of res_xhigh_po and about 20 pF of MOS gate, a pole
near 1.7 kHz, shorted until Lock like the tail filters; that took the pump's
share at tt to 0.43 ps (`make noise CORNER=tt` before the CI run,
doc/notes/noise-pump-bias.md), and the jitter row is met at every corner. ngspice drops the thermal noise of the kit's
res_xhigh_po bodies, whose value depends on their own voltage, so the bench
gives each such body in its .noise decks a noisy resistor of the same value
and a noiseless negative twin (doc/notes/noise-xhigh-po-body.md). With that
noise counted, the tail filters' 530 kΩ resistors set most of the
free-running phase noise at 1 MHz (-106.9 against -112.9 dBc/Hz at tt
without it) and doubled jitter_bias_ps. The sensitivities
stay linear within 2 % on the tanks and tails and within 6 % on the tail
gates and vctrl between 10 and 20 fC kicks; vvar's moved by 52 %, so its
small share is uncertain by about a factor of two
(doc/notes/noise-kick-linearity.md). The PFD's own edge noise is not
simulated.

`make noise-check` runs the free-running QVCO at tt in one transient with
seeded white noise sources sized from .noise, 20 dB above their level and
taken back, and compares its phase noise at 1 MHz with the ISF estimate for
the same sources. Run once at tt (outside CI, on the noise bench's tt run
before the CI run below), it read -122.43 dBc/Hz from the transient against
-124.06 dBc/Hz from the ISF, a difference of +1.63 dB, and took 813 s of CPU.
`make plot-noise` draws `doc/plots/phase_noise_tt.png`, the closed-loop phase
noise by source at tt, from the noise bench's last run at tt.

### Bias settling and the tail filters

Each core's two tail mirrors take their gates through 530 kΩ and the tail's
own gate capacitance (a pole near 200 kHz), and a kit NMOS shorts each
resistor until the logic asserts lock (doc/notes/qvco-tail-filter.md). The
tails therefore settle in the Start step as fast as before, and the filters
are in only in Lock, where they cut the switching tail's noise at tt from
1.27 to 0.39 nA/√Hz at 1 MHz and from 0.59 to 0.048 nA/√Hz at 10 MHz
(tail_noise deck, tanks held at their DC point). The bias bench starts from
en low with the sequencer's timing (en at 0, the cores at the Start step,
1.0 µs) and prints the worst tail current's error at 1.3 µs, where the search
starts counting, for the project rows tail_settle and tail_settle_ss_cold
(at most 0.5 %). The cores are disabled through the Bias step in this design,
so the tails carry no current at its end and are judged where the search
begins. In the CI run the worst tail read 0.0005 % at tt, 0.0003 % at ss and
0.0012 % at ss and -40 °C, and the bias outputs 0.0007, 0.0013 and 0.0011 %
at the end of the Bias step, in about 3 s of CPU a run.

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
extracted bank S was 49.0, 25.0 and 70.5 rad at tt, ss and ff, the range
0.668, 0.672 and 0.625 % of the tank capacitance a node, the largest step
0.30, 0.15 and 0.41°, the code monotonic, and the varactors saw at most
1.40 V against the kit's 2.071 V. The band switches saw at most 1.82 V at tt
and 1.90 V at ff, both on a closed switch whose gate sits at VDD, against the
kit's 1.95 V. An open switch's nodes are held near 1 V by an NMOS follower on
its band bit, and it saw 1.54 and 1.65 V, where it saw 2.35 and 2.46 V with
its nodes at VDD (doc/notes/bank-switch-overstress.md). S on the schematic
bank is in doc/notes/qvco-sensitivity.md. The bench took 6.6 to 9.1 minutes
of wall time and about 15 minutes of CPU a corner in the CI run, two ngspice
at a time.

The quadrature bench runs the clocks block with the bias cell and the
extracted bank in both tanks at the corner's lock band and a held vctrl,
with a clkbuf_16 input and 100 fF on clk_i and clk_q, under 8 mismatch
samples at tt and ss. In one ngspice run a sample it reads the lag of clk_q
behind clk_i over 8 cycles from 42 ns at tt and 36 ns at ss, with 5 ps
steps, at code 0, at a
probe code of the sign that lowers the error (16 to 24 codes), and at the
code that the slope between the two predicts, and keeps the best. Every
bench run writes the bank's multi-finger varactors with the kit's vm, so
that their mismatch is averaged over the drawn fingers
(doc/notes/bank-trim-mismatch.md). A sample at ss starts at band 22, where
most samples of the CI run before moved after a first run at band 21. In
the CI run a sample took 3.6 to 10.7 minutes of wall time and 5.8 minutes of
CPU on average (ledger below), within the plan's 6 minutes.

The duty bench runs each sample twice in one run folder: a 26 ns run of the
QVCO with the bias cell, both extracted banks and the dividers at band 16,
which measures each tank's common mode and peak swing, then the two output
buffers with the bias cell, driven at those levels through 175 Ω a side by
3.2 GHz sines, each output carrying a clkbuf_16 input and 100 fF. It reads
the duty at clk_i and clk_q from 16 to 20 ns, fails where an output drops a
pulse, and prints the clkbuf_16 outputs' duty (53 to 72 %) as figures that
gate nothing. The oscillator run takes 6 ps steps, and a sample takes about
36 s of CPU. The buffer's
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
present cells. The target now lets the oscillator run 80 ns before the
reset is released, holds vctrl at the clocks block's lock until 0.5 ns before
the first reference edge, keeps the tail filters shorted as in Acquire, and
scores the model against the whole run and its first ten cycles. The run at
tt printed:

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
| flock (util-linux) | the slots that hold the ngspice runs to one a core |
| Python 3 with NumPy 2.4.6 and SciPy 1.17.1 | the loop model and its tests (`scripts/install.sh` installs the pinned versions) |
| Icarus Verilog 13, Verilator | the logic bench, its reset test and the lint |
| Magic 8.3 with the kit's sky130A technology | draws, checks and extracts the tank bank (`make layout`, `make bank-drc`) |
| matplotlib | the plots only (`make plots`, `make plot-noise`) |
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

The clean-clone CI run of this tree (`time bash .ci/run` on a clean clone
of commit 62b48cf, with an empty HOME and the locked limits' source folder
beside it, on this 8-core machine with nothing else running) exited 0 after
3915 s from the end of the install to the end of the sign-off (65 minutes 19
seconds in all with the install), and used 452 minutes of CPU (26902 s user
and 216 s system): 3344 s for the spec checks of `signoff/himqo.toml`, 506 s
for its three faults, and about two minutes for the layout, the unit tests and
the bank's configuration. `signoff/himqo.toml` ended `SIGNOFF OPEN` with only
the three flow rows open, and `signoff/bank.toml` `SIGNOFF OPEN` on its tool
row. That is within the 75 minutes that CI is held to, but 2 over the 450
CPU-minutes set for this tree, so the CPU stays in `signoff/pending`
(ci_time). This machine ran about 1.5 times faster than in the CI run of
97f9a20 (23.2 against 35.4 s of CPU for the search's band 17 at tt in the
loop bench), which took 4560 s from the install's end (75 minutes 59 seconds
in all) and 511 CPU-minutes; at that speed this run would again be over 75
minutes.

The hand-in CI runs of 50499e2 and of c5e3412 failed: exit 2 after 6315 and
6469 s, each with `SIGNOFF FAIL` on the spec group and the three faults
caught, the second with 693 CPU-minutes in its ngspice runs and its loop
bench at 47.6 to 48.8 minutes a corner. The part of their output that was
kept names no failed row. Magic's resistance extraction numbered and ordered
the bank's netlist differently on each build, so every build rounded
differently and moved figures in their last digits; a row near its limit may
have crossed it on the hand-in's build, which was not kept. The bank's netlist
is now the same on every build (doc/notes/bank-extraction-order.md), so every
run of this tree simulates the same netlist, and
`make signoff` ends by printing every specification row not met, so that the
kept tail of a CI log names it. Since this tree's bank netlist is new, its
figures moved by rounding from the runs that the tables above name: the
trimmed I/Q error reads 0.004 to 0.313 deg (tt sample 3 worst), duty_i 48.67
to 52.74 % (ss sample 6), model_agreement 5.71 / 8.75 / 12.08 %, every row
met as before, in the CI runs of 97f9a20 and of 62b48cf alike
(`build/signoff/himqo/spec/table.md` of each; only these rows were compared).

Every bench run prints each ngspice run's CPU time (user and system) in its
log, and `make ledger` (`scripts/cpu_ledger.py`, which CI also runs after the
sign-off) adds them up for each bench from signoff's run folders, with each
run's wall time from the folder's file times. A run that aborts on KLU and
runs again on the default solver is logged once, with the CPU of both. The
ledger of the CI run of 62b48cf:

| Bench | Runs | ngspice runs logged one by one | Wall time a run (min) | CPU (min) |
|---|---|---|---|---|
| loop | 3 | 49 | 32.5 to 33.6 | 141.0 |
| quadrature | 16 | 16 | 4.6 to 11.8 | 113.5 |
| tuning | 4 | 8 | 17.2 to 24.3 | 51.6 |
| noise | 3 | 33 | 11.9 to 13.4 | 44.0 |
| trim | 3 | 31 | 5.4 to 6.3 | 30.7 |
| blocks | 3 | 34 | 12.3 to 12.7 | 30.6 |
| fault lpf_r1_half | 3 | 34 | 4.1 to 4.6 | 19.9 |
| duty | 32 | 64 | 0.3 to 0.5 | 12.9 |
| fault c2c_driver_pullup_half | 8 | 16 | 0.4 to 0.5 | 3.3 |
| bias | 3 | 3 | 0.1 to 0.1 | 0.2 |
| logic | 1 | 0 | 0.2 to 0.2 | 0.0 |
| fault logic_search_reversed | 1 | 0 | 0.1 to 0.1 | 0.0 |
| all ngspice runs | | 288 | | 447.6 |

The spec checks are bound by CPU in this run: 447.6 CPU-minutes on 8 cores
are 56 minutes, and the spec checks took 3344 s, while the longest bench, the
loop bench, took at most 33.6 minutes. So a cut of the CPU, not of one
bench's chain, shortens CI: the loop bench's first-edge runs took 405 to 456 s
of CPU a corner, 21 CPU-minutes in all.

The loop bench's three extra ngspice runs against 52f437f are the first-edge
runs, one a corner (Loop bench at each corner, above). The ledger of the CI
run of 52f437f, which the paragraph and the cuts below discuss:

| Bench | Runs | ngspice runs logged one by one | Wall time a run (min) | CPU (min) |
|---|---|---|---|---|
| quadrature | 16 | 16 | 7.0 to 12.9 | 152.3 |
| loop | 3 | 46 | 21.4 to 22.3 | 111.2 |
| noise | 3 | 33 | 13.0 to 15.0 | 53.0 |
| trim | 3 | 31 | 7.2 to 9.3 | 45.2 |
| fault lpf_r1_half | 3 | 34 | 7.5 to 9.3 | 41.1 |
| tuning | 4 | 8 | 18.8 to 22.3 | 38.5 |
| blocks | 3 | 34 | 9.0 to 17.8 | 32.1 |
| duty | 32 | 64 | 0.6 to 1.0 | 24.5 |
| fault c2c_driver_pullup_half | 8 | 16 | 0.7 to 1.0 | 6.1 |
| bias | 3 | 3 | 0.1 to 0.1 | 0.2 |
| logic | 1 | 0 | 0.3 to 0.3 | 0.0 |
| fault logic_search_reversed | 1 | 0 | 0.2 to 0.2 | 0.0 |
| all ngspice runs | | 285 | | 504.3 |

The loop bench took 111.2 CPU-minutes and 21.4 to 22.3 minutes a corner,
against 181.4 and 34.5 to 35.9 in the tree before's unfinished run. Every
quadrature sample at ss aborted on KLU at its initial time point and ran
on the default solver, and the tt samples, on KLU, took 467 to 588 s of CPU
each with all benches running beside them; the same tt sample 1 on KLU
alone took 323 s. CPU time grows by about half when every core is busy, so
the ledgers of two runs compare only under the same load. The run before
the pump's bias filters, on the default solver, took 4154 s and 443
CPU-minutes, 123.5 of them in the loop bench and 92.2 in the quadrature
bench.

The cuts below leave every figure that they touch as it was, shown at one
corner before and after:

| Cut | Before | After | CPU saved in CI |
|---|---|---|---|
| The tuning bench runs only the first four points of the Q-leading sweep, which left that mode by the first point at every corner in the CI run before; a sweep that has fallen into the Q-lagging mode stays there, as the Q-lagging sweep shows, and every high end comes after the low ends, so no band can hold the Q-leading mode at both ends. The whole sweep still runs if the fourth point holds that mode. | tt: 584 s of CPU for the Q-leading sweep; 2.9052 / 3.5315 GHz, 64.15 MHz, 0 bands held | tt: 53 s; 2.9052 / 3.5315 GHz, 64.15 MHz, 0 bands held (`signoff sim signoff/himqo.toml tuning --corner tt`) | about 35 minutes over four runs |
| The duty bench's oscillator run, which reads the tank's levels, takes 6 ps steps, about 50 a cycle, instead of 3 ps. | tt sample 1: 39 s; levels 0.8806 / 0.8798 V, 0.6481 / 0.6447 V; duty 48.680 / 48.772 % | 24 s; 0.8807 / 0.8797 V, 0.6478 / 0.6447 V; duty 48.681 / 48.772 % | about 8 minutes in the spec checks and 2 in the fault |
| The output-driver fault is caught by duty_i_ss_cold, which reruns 8 samples, instead of duty_i with 24; the slip reads 43.5 to 46.6 % at tt, ss and ff in the CI run before and 42.7 % at ss and -40 °C (sample 1 on the schematic bank), against at least 47 %. | 24 samples | 8 samples | about 11 minutes |
| The quadrature bench starts ss samples at band 22, where the CI run before moved five of its eight samples from band 21 after a first run. | 4 runs for each ss sample | 3 runs for the samples that lock at band 22 | about 12 minutes |
| Every transient and AC run takes ngspice's KLU solver with a pivot threshold of 1e-2; the noise bench's decks keep the default solver, because KLU breaks .noise, and a run that aborts on KLU runs again on the default solver. This cut changes figures by the solver's rounding, so it is not one of the cuts that leave every figure as it was (README table above). | the tree before's clean-clone CI run, default solver: loop bench 181.4 CPU-minutes over three corners, 34.5 to 35.9 minutes a corner; model_agreement at ss 10.03 % | this tree's clean-clone CI run, KLU: loop bench 111.2 CPU-minutes, 21.4 to 22.3 minutes a corner; model_agreement at ss 10.04 % | about 70 minutes in the loop bench; the whole run's total is given above |

The loop bench's runs now go at normal priority and every other bench's at
nice 5, so the loop bench, the longest chain of runs, is not stretched by
the others; that changes no CPU time. Against the cuts, the noise bench
adds about 13 CPU-minutes a corner, the bias bench a few seconds, and the
settling run, now with the divide-by-8 on transistors at 20 ps steps, about
2 minutes a corner.

The first four cuts add up to about 67 CPU-minutes against the 100 that
were asked for with no figure changed; the solver's cut changes figures by
rounding and, at tt, the ten-cycle start (above). The missing cut and the
CI time stay listed in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make tuning CORNER=ss` | the tuning bench (coverage in both modes) at one corner |
| `make blocks CORNER=ss` | the blocks bench and the model at one corner |
| `make logic` | the logic bench, its reset test and the lint |
| `make loop-neighbour CORNER=ff` | the loop bench started from the search's checked neighbour band with fb early, a held-out start outside CI |
| `make noise CORNER=ss` | the noise bench at one corner |
| `make noise-check` | the noise bench at tt, then the free-running QVCO with seeded noise sources against the ISF estimate (about 30 CPU-minutes) |
| `make plot-noise` | `doc/plots/phase_noise_tt.png` from the noise bench's last run at tt |
| `make ledger` | the CPU ledger of the last sign-off run in `build/signoff` |
| `make speed-probe` | the last sign-off's search run of band 17 at tt, three times alone, to scale a ledger by (run it on an idle machine) |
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
