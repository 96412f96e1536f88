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
| osc_high: highest band at VDD - 0.45 V | 3.533 / 3.419 / 3.649 GHz | at least 3.28 GHz | `tuning` | schematic |
| osc_overlap: least overlap of adjacent bands | 64.7 / 51.7 / 71.3 MHz | at least 10 MHz | `tuning` | schematic |
| osc_high_ss_cold: highest band at ss, 1.71 V, -40 °C | 3.449 GHz | at least 3.28 GHz | `tuning` at ss, -40 °C | schematic |
| loop_bandwidth | 2.181 / 2.039 / 2.213 MHz | 1.5 to 3 MHz | `blocks` | model |
| phase_margin | 66.7 / 69.4 / 63.4° | at least 55° | `blocks` | model |
| lock_time: enable to lock, search included | 9.42 / 9.55 / 9.35 µs | at most 20 µs | `blocks` | model |
| ref_spur (stretch -45 dBc) | -61.03 / -56.63 / -64.15 dBc | at most -42 dBc | `blocks` (ripple of the PFD, pump and filter in lock, simulated Kvco) | schematic ripple, model sideband |
| jitter, 10 kHz to 50 MHz | 0.526 / 0.569 / 0.599 ps | at most 1.5 ps | `noise` | model estimate |
| jitter by source: oscillator, pump, R1, reference (assumed), bias, dividers, buffers | tt: 0.085, 0.433, 0.080, 0.089, 0.247, 0.076, 0.027 ps; ss: 0.087, 0.501, 0.097, 0.083, 0.193, 0.106, 0.030 ps; ff: 0.136, 0.383, 0.056, 0.085, 0.424, 0.052, 0.024 ps | none | `noise` | model estimate |
| phase noise at 1 MHz, free running (reported) | -106.9 / -110.3 / -102.9 dBc/Hz | none | `noise` | model estimate |
| jitter-power figure of merit, 10 log10(jitter² · power) (reported) | -231.1 / -231.3 / -229.2 dB | none | `noise`, with the power of the blocks it simulates (27.9 / 22.7 / 33.4 mW) | model estimate |
| lock_typical, lock_corners | 1 / 1 / 1 | at least 1 | `loop` | behavioural settling run and schematic ten-cycle run |
| power: supply power in lock at tt | 34.06 mW | at most 36 mW | `loop` at tt, ten-cycle run | schematic |
| model_agreement: phase-step responses, the worse of the model against the settling run and against the ten cycles on transistors | 6.34 / 10.48 / 11.29 % (settling part 5.44 / 6.95 / 4.19 %, ten-cycle part 6.34 / 10.48 / 11.29 %) | at most 20 % | `loop` | model against behavioural and schematic |
| logic_bench, logic_cases, logic_reset | 0 failures, 81 cases, 0 unknowns | 0, at least 6, 0 | `logic` | Icarus |
| Kvco at the band the search keeps, at its lock vctrl | 129 / 126 / 124 MHz/V | 100 to 150 MHz/V (plan) | `blocks` | schematic |
| duty_i: clk_i duty, 8 mismatch samples, untrimmed | 50.45 to 50.67 / 51.12 to 51.72 / 50.78 to 50.93 % | 47 to 53 % | `duty` | schematic |
| duty_q: clk_q duty, 8 mismatch samples, untrimmed | 50.01 to 50.57 / 50.70 to 51.46 / 50.50 to 50.83 % | 47 to 53 % | `duty` | schematic |
| duty_i_ss_cold, duty_q_ss_cold: at ss, 1.71 V, -40 °C (project rows) | 48.98 to 49.43 %, 48.57 to 49.26 % | 47 to 53 % | `duty` at ss, -40 °C | schematic |
| duty_i_ss_40, duty_q_ss_40: at ss, 40 mismatch samples (project rows) | 50.97 to 51.88 %, 50.67 to 51.85 % | 47 to 53 % | `duty` at ss | schematic |
| iq_error: I/Q error between the rising edges of clk_i and clk_q after trim, 8 samples (tt / ss) | 0.011 to 0.258 / 0.006 to 0.253° | at most 1.5° | `quadrature` | schematic |
| iq_error_untrimmed (reported) | 0.66 to 7.35 / 0.76 to 2.96° | none | `quadrature` | schematic |
| tail_settle, tail_settle_ss_cold: worst tail current's error at 1.3 µs (project rows, tt / ss / ss at -40 °C) | 0.0005 / 0.0003 / 0.0012 % | at most 0.5 % | `bias` | schematic |
| trim_range: I-Q capacitance at code ±63 (project row) | 0.668 / 0.672 / 0.625 % of the tank capacitance | at least 0.6 % | `trim` | schematic |
| trim_step: largest I/Q step between adjacent codes (project row) | 0.30 / 0.16 / 0.41° | at most 0.5° | `trim` | schematic |
| trim_monotonic (project row) | 1 / 1 / 1 | 1 | `trim` | schematic |
| iq_sensitivity S (project row, reported) | 49.0 / 25.0 / 70.5 rad | none | `trim` | schematic |
| vmax_core_varactor, vmax_trim_varactor (project rows, tt / ff) | 0.85 / 0.85 V, 1.37 / 1.40 V | at most 2.071 V | `trim` | schematic |
| vmax_band_switch (project row, tt / ff) | 1.82 / 1.90 V (a closed switch, gate at VDD; an open one 1.54 / 1.65 V) | at most 1.95 V | `trim` | schematic, extracted bank |
| qlead_bands (project row) | 0 / 0 / 0, and 0 at ss, -40 °C | at most 0 | `tuning` | schematic |
| bank_q: Q of one tank's bank at 3.2 GHz, band 0 | 46.8 / 34.1 / 69.1 | at least 30 | `bank` of `signoff/bank.toml` | extracted |
| Bank area and wiring capacitance | 44834 µm², 1474 fF | none | `signoff/bank.toml` (lvs, pex) | extracted |

The figures above come from the clean-clone CI run of commit 7eb4976 (CI
below), whose transients ran on KLU where KLU held and on the default solver
where it aborted (doc/notes/klu-solver.md, and the solver paragraph below).
`signoff run signoff/himqo.toml` ended `SIGNOFF OPEN` with only the logic's
flow rows open, and `signoff run signoff/bank.toml` ended `SIGNOFF OPEN` on
one 'tool:' row: the kit's Magic deck marks every trim varactor gate, which
`make bank-drc` judges in its place (doc/notes/bank-varactor-drc.md).

Against the clean-clone CI run of 8781a69, the output buffer's second stage
and predriver are now AC-coupled and self-biased
(doc/notes/c2c-duty-mismatch-ss.md). The rows whose benches hold no buffer
(tuning, trim, bias, the bank) read as before to the printed digit, and so do
the loop bandwidth, lock time and reference spur. The rest moved with the
buffers, which also carry the feedback through the divider: the duty at ss
now reaches 51.88 % over 40 samples, 1.12 % inside its limit, against
52.74 % over 8 before; power rose from 33.61 to 34.06 mW; model_agreement
went from 5.71 / 8.77 / 12.07 % to 6.34 / 10.48 / 11.29 %; and the jitter
from 0.532 / 0.581 / 0.601 ps to 0.526 / 0.569 / 0.599 ps, with the
dividers' and buffers' shares lower. The pump's UP/DN mismatch at ss, 1.71 V
and -40 °C reads 2.52 % at 2 ns of skew against the plan's 2 %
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
| f_high_ghz | 3.5327 | 3.4187 | 3.6494 | 3.4490 |
| overlap_mhz | 64.68 | 51.72 | 71.34 | 58.62 |
| f_low_qlag_ghz | 2.9049 | 2.7875 | 3.0337 | 2.7944 |
| f_high_qlag_ghz | 3.5327 | 3.4187 | 3.6494 | 3.4490 |
| overlap_qlag_mhz | 64.68 | 51.72 | 71.34 | 58.62 |
| bands_held_qlead | 0 | 0 | 0 | 0 |
| pairs_judged_qlead | 0 | 0 | 0 | 0 |

The Q-leading sweep held no band at any corner: a start towards that mode
falls into the Q-lagging mode within 20 ns, because the coupling gate
resistors make Q lagging the only mode that holds
(doc/notes/qvco-leading-mode.md). Coverage is therefore the Q-lagging
mode's, and no Q-leading figure is printed. The bench runs only the first
four points of the Q-leading sweep, since a sweep that has left that mode
holds no band at both ends (CPU ledger below); the whole sweep still runs if
the fourth point holds the Q-leading mode. Both sweeps run on ngspice's
default solver from the start, because on KLU the Q-lagging sweep aborted
on a band bit's edge 60.6 to 62.3 ns into its 593.5 ns at every corner
(doc/notes/klu-solver.md). The figures come from the clean-clone CI run of
7eb4976, where the bench took 13.0 to 16.3 minutes and about 15 minutes of
CPU a corner.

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
capacitance run 4 ps (doc/notes/oscillator-run-step.md). In the
clean-clone CI run of 7eb4976, which the table gives, it took 23.1 to 32.5
minutes a corner at lower priority beside the loop bench, and about 13
minutes of CPU a corner (ledger below). The search measured bands 16, 17
and 18 at tt (the prediction decided bands 20 and 24), 16, 22, 23 and 24 at
ss (20 decided), and six bands at ff, and kept bands 17, 23 and 10 as the
search over every band it visits had kept them.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 17 | 23 | 10 |
| vctrl_lock_v | 0.9038 | 0.7842 | 0.9514 |
| kvco_mhz_per_v | 128.70 | 126.28 | 124.17 |
| vctrl_cap_pf | 0.878 | 0.684 | 1.112 |
| divider_ok | 1 | 1 | 1 |
| icp_ua | 291.11 | 233.74 | 366.35 |
| icp_mismatch_pct | 0.716 | 0.571 | 0.242 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 810.7 | 1030.0 | 655.6 |
| static_phase_ns | -0.0181 | -0.0315 | -0.0113 |
| up_width_ps | 706.3 | 924.3 | 587.3 |
| dn_width_ps | 727.4 | 959.3 | 600.4 |
| vctrl_ripple_mv | 22.16 | 27.12 | 19.16 |
| bandwidth_mhz | 2.181 | 2.039 | 2.213 |
| phase_margin_deg | 66.66 | 69.42 | 63.35 |
| fc_over_fref | 0.0218 | 0.0204 | 0.0221 |
| zero_hz | 3.788e+05 | 2.871e+05 | 5.102e+05 |
| pole_hz | 1.389e+07 | 1.427e+07 | 1.372e+07 |
| lock_time_us | 9.42 | 9.55 | 9.35 |
| steps_us | 7.73 | 7.73 | 7.73 |
| search_us | 3.77 | 3.77 | 3.77 |
| acquire_us | 0.41 | 0.54 | 0.34 |
| residual_offset_mhz | 21.22 | 22.55 | 19.59 |
| spur_dbc | -61.03 | -56.63 | -64.15 |
| spur_2_dbc | -67.05 | -62.79 | -70.12 |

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

The table comes from the clean-clone CI run of 7eb4976 (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settle_locked | 1 | 1 | 1 |
| settle_us | 1.0800 | 1.1900 | 0.8900 |
| static_phase_error_ps | -30.26 | -50.28 | -17.09 |
| phase_error_spread_ps | 0.35 | 0.71 | 0.09 |
| model_error_pct (the worse part) | 5.71 | 8.77 | 12.07 |
| model_error_settle_pct | 5.44 | 6.95 | 4.19 |
| model_error_transistor_pct | 6.34 | 10.48 | 11.29 |
| transistor_count_min | 32 | 32 | 32 |
| transistor_count_max | 32 | 32 | 32 |
| transistor_correction | 1 | 1 | 1 |
| transistor_first_from_lock_ps | 250.34 | 256.55 | 247.00 |
| transistor_tail_from_lock_ps | 55.77 | 74.82 | 37.40 |
| transistor_tail_share | 0.223 | 0.292 | 0.151 |
| start_offset_transistor_mhz | -0.935 | 0.386 | 0.858 |
| band | 17 | 23 | 10 |
| power_mw | 34.061 | 29.136 | 38.288 |
| iq_phase_deg | 90.81 | 90.29 | 91.44 |
| q_lags | 1 | 1 | 1 |
| duty_i_pct | 50.50 | 51.30 | 50.79 |
| duty_q_pct | 50.50 | 51.30 | 50.79 |
| duty_i_clkbuf_pct | 58.85 | 62.30 | 59.27 |
| duty_q_clkbuf_pct | 58.85 | 62.29 | 59.27 |
| kvco_mhz_per_v | 125.11 | 121.43 | 118.19 |
| clock_kvco_mhz_per_v | 133.80 | 129.20 | 130.60 |
| vctrl_cap_pf | 0.878 | 0.684 | 1.112 |
| icp_ua | 291.08 | 234.21 | 366.29 |
| icp_mismatch_pct | 0.728 | 0.328 | 0.209 |
| r1_kohm | 12.001 | 14.179 | 10.025 |
| c1_pf | 35.011 | 39.093 | 31.114 |
| c2_pf | 0.1034 | 0.1186 | 0.0893 |
| div_delay_ps | 810.7 | 1030.0 | 655.6 |
| vctrl_lock_v | 0.8948 | 0.7953 | 0.9327 |
| first_feedback_ns | 85.132 | 85.629 | 85.317 |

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
and -17.1 ps; with the buf_1 that the cell had before, the settling run at ss
locked with fb 113 ps early, outside the bench's 100 ps rule
(doc/notes/loop-feedback-edge.md). The ten cycles start -0.94, 0.39 and
0.86 MHz off, from vctrl's mean over the nanosecond before their first edge
against the clocks block's lock, which the model takes as its start offset,
and their last three errors keep 0.22, 0.29 and 0.15 of the first from the
lock phase. Power reads 34.1 mW at tt and 38.3 mW at ff, where no power row
applies. In the CI run the bench took 35.6 to 41.6 minutes and about 55
minutes of CPU a corner, its ngspice runs taking a free slot before any
other bench's.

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
| kvco_mhz_per_v | 133.53 | 126.28 | 106.68 |
| kvco_kick_mhz_per_v | 106.47 | 117.90 | 79.13 |
| vctrl_cap_pf | 0.884 | 0.738 | 0.988 |
| icp_ua | 291.11 | 233.74 | 366.35 |
| up_width_ps | 712.7 | 934.9 | 595.2 |
| dn_width_ps | 715.2 | 939.6 | 596.7 |
| jitter_ps | 0.526 | 0.5691 | 0.5986 |
| jitter_vco_ps | 0.08503 | 0.08657 | 0.1359 |
| jitter_pump_ps | 0.433 | 0.5007 | 0.3826 |
| jitter_r1_ps | 0.08034 | 0.09734 | 0.05621 |
| jitter_ref_ps | 0.08865 | 0.08303 | 0.0846 |
| jitter_bias_ps | 0.2472 | 0.1929 | 0.4242 |
| jitter_div_ps | 0.076 | 0.1063 | 0.05193 |
| jitter_buf_ps | 0.02749 | 0.0298 | 0.024 |
| pn_100khz_dbc | -70.39 | -74.13 | -66.36 |
| pn_1mhz_dbc | -106.9 | -110.3 | -102.9 |
| pn_10mhz_dbc | -141 | -141.3 | -138.4 |
| power_mw | 27.94 | 22.71 | 33.4 |
| fom_db | -231.1 | -231.3 | -229.2 |
| cpu_s | 1085 | 1099 | 1047 |
| wall_s | 1449 | 1270 | 693 |

The figures come from the clean-clone CI run of 7eb4976; the bench's .noise
decks, kick runs and PFD run ran on the default solver (KLU breaks .noise),
its band and bank runs on KLU where KLU held.
kvco_kick_mhz_per_v is the gain that the kicks on vctrl read, 7 to 26 %
below the band points' value, which the jitter uses.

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
noise by source at tt, from the noise bench's last run at tt; the plot in the
tree comes from the noise bench's tt run in the clean-clone CI run of 7eb4976.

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
switch over a cycle, at that band and at band 31. In the clean-clone CI run
of 7eb4976 on the extracted bank S was 49.0, 25.0 and 70.5 rad at tt, ss and
ff, the range 0.668, 0.672 and 0.625 % of the tank capacitance a node, the
largest step 0.30, 0.16 and 0.41°, the code monotonic, and the varactors saw at most
1.40 V against the kit's 2.071 V. The band switches saw at most 1.82 V at tt
and 1.90 V at ff, both on a closed switch whose gate sits at VDD, against the
kit's 1.95 V. An open switch's nodes are held near 1 V by an NMOS follower on
its band bit, and it saw 1.54 and 1.65 V, where it saw 2.35 and 2.46 V with
its nodes at VDD (doc/notes/bank-switch-overstress.md). S on the schematic
bank is in doc/notes/qvco-sensitivity.md. The bench took 7.6 to 8.5 minutes
of wall time and about 14 minutes of CPU a corner in that run. It predicts
its band with the share of the bank's change that the tank sees, so that the
band it runs first is the band it keeps (doc/notes/trim-band-prediction.md).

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
most samples of an earlier CI run moved after a first run at band 21. In
the clean-clone CI run of 7eb4976 a sample took 8.1 to 13.3 minutes of wall
time and 9.9 minutes of CPU on average (ledger below), above the plan's 6
minutes; scaled by the speed probe (CI time and CPU, below) it is 7.6
minutes.

The duty bench runs each sample twice in one run folder: a 26 ns run of the
QVCO with the bias cell, both extracted banks and the dividers at band 16,
which measures each tank's common mode and peak swing, then the two output
buffers with the bias cell, driven at those levels through 175 Ω a side by
3.2 GHz sines, each output carrying a clkbuf_16 input and 100 fF. It reads
the duty at clk_i and clk_q from 16 to 20 ns, fails where an output drops a
pulse, and prints the clkbuf_16 outputs' duty (56 to 73 %) as figures that
gate nothing. The oscillator run takes 6 ps steps, and a sample took about
45 s of CPU in the CI run. The buffer's
first two stages are low-Vt self-biased inverters, and its second stage and
predriver are each AC-coupled to the stage before, so every stage slices its
input at that input's own mean and no trip point that mismatch moves sets the
duty (doc/notes/c2c-duty-mismatch-ss.md). Besides 8 samples at tt, ss and ff
and at ss, 1.71 V and -40 °C, the bench runs 40 samples at ss, where the
duty's mean sits furthest from 50 %.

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

`make loop`, every `make BENCH` target and CI print each bench's progress
lines (search band, run, CPU, figure) as they come, led by the bench and
corner (`scripts/progress.sh`, `scripts/console.tcl`); Magic's own lines go
to logs in `build/layout` with its progress lines and verdict on the console.

### CI time and CPU

The clean-clone CI run of commit 7eb4976 (`/usr/bin/time -v bash .ci/run`
on a clean clone, with an empty HOME and the locked limits' source folder
beside it, on this 8-core machine with nothing else running) exited 0 after
1 hour 31 minutes 38 seconds in all, 5491 s from the end of the install to
the end of the sign-off, and used 612.4 minutes of CPU (36482 s user and
263 s system). The spec checks of `signoff/himqo.toml` took 4451 s and its
three faults 925 s, all three caught; `signoff/himqo.toml` ended `SIGNOFF
OPEN` with only the three flow rows open, and `signoff/bank.toml` `SIGNOFF
OPEN` on its licon.16 'tool:' row alone.

A second clean-clone CI run, of 3b87268 (which differs from 7eb4976 only in
comments, documents and the pending reasons), exited 0 after 1 hour 55
minutes 9 seconds, 6909 s from the end of the install, and used 747.9
CPU-minutes (44569 s user, 303 s system), with every figure of the table
above the same; its speed probe right after read medians of 79.4 and
71.7 s, which scale it to 311 or 344 CPU-minutes and 48 or 53 minutes.

That is over the 60 minutes and 380 CPU-minutes that CI is held to on 8
cores, so ci_time and cpu_cut stay in `signoff/pending`. The speed probe
(`make speed-probe`: the loop bench's search deck of band 17 at tt from this
run, its .save lines taken out, three times alone on the idle machine right
after the run) read 48.5, 42.7 and 36.7 s of CPU, median 42.7 s, and a
second time 40.5, 48.2 and 42.7 s, median 42.7 s, against the 33 s that the
limits assume and 36.1 and 38.5 s after the run of 8781a69. Scaled by 33 s
over 42.7 s, the run's CPU is 473 minutes and its time 71 minutes.

Against the run of 8781a69 (434.0 CPU-minutes, 429.2 in ngspice runs), this
run holds two changes: the rows duty_i_ss_40 and duty_q_ss_40 add 32 duty
samples at ss, and the output buffer's second stage and predriver are
AC-coupled and self-biased. On this machine at the same time, the tree
before the buffer change (0b60d15) and this one took 510.7 and 513.1 s of
CPU for quadrature sample 1 at tt, 527.8 and 533.5 s for sample 2, and 17.8
and 18.8 s, 17.3 and 17.4 s for the duty bench's buffer runs of samples 1
and 2 at tt; the buffer change adds about 1 % to a quadrature sample. The rest of the growth follows the
machine's speed: the tuning bench, which holds no buffer and whose figures
did not move, took 59.9 CPU-minutes against 39.0. Every bench run prints
each ngspice run's CPU time (user and system) in its log, and `make ledger`
(`scripts/cpu_ledger.py`, which CI also runs after the sign-off) adds them
up for each bench from signoff's run folders, with each run's wall time from
the folder's file times. A run that aborts on KLU and runs again on the
default solver is logged once, with the CPU of both. The ledger of the run
of 7eb4976, beside that of 8781a69:

| Bench | Runs | ngspice runs logged one by one | Wall time a run (min) | CPU (min) | CPU in the run of 8781a69 (min) |
|---|---|---|---|---|---|
| loop | 3 | 43 | 35.6 to 41.6 | 164.7 | 123.3 |
| quadrature | 16 | 16 | 8.1 to 13.3 | 158.3 | 108.2 |
| tuning | 4 | 8 | 13.0 to 16.3 | 59.9 | 39.0 |
| noise | 3 | 33 | 11.6 to 24.2 | 53.9 | 43.7 |
| duty | 64 | 128 | 0.6 to 0.9 | 47.6 | 19.2 (32 runs) |
| trim | 3 | 27 | 7.6 to 8.5 | 41.5 | 35.9 |
| blocks | 3 | 31 | 23.1 to 32.5 | 38.3 | 30.4 |
| fault lpf_r1_half | 3 | 31 | 6.9 to 8.6 | 34.5 | 25.0 |
| fault c2c_driver_pullup_half | 8 | 16 | 0.7 to 1.0 | 6.8 | 4.3 |
| bias | 3 | 3 | 0.1 to 0.1 | 0.3 | 0.3 |
| logic | 1 | 0 | 0.3 to 0.3 | 0.0 | 0.0 |
| fault logic_search_reversed | 1 | 0 | 0.2 to 0.2 | 0.0 | 0.0 |
| all ngspice runs | | 336 | | 605.8 | 429.2 |

The cuts that the run of 8781a69 brought (one ngspice run a core in shared
slots, `scripts/slot.sh` and `tests/slot.test`; the tuning sweeps on the
default solver from the start; the trim bench's band predicted with the
bank's share, doc/notes/trim-band-prediction.md; the clocks-block runs
stopped before the reset with a .save; a .save in every oscillator deck;
search steps decided by prediction, `tests/search.test`; the ten-cycle run's
own first edge, doc/notes/loop-first-edge-slip.md) are all in this tree.
CPU time grows when every core is busy: the clocks-block run
parameters_1_low at tt took 216.3 s alone in a copy of the run of 166aa7b
and 283.9 s with all eight slots busy in the run of 8781a69. So the ledgers
of two runs compare only under the same load and speed.

Which solver each run took in the run of 7eb4976 (its bench logs; a run
that aborted on KLU keeps that attempt as `bench_klu.log`):

| Solver | Runs |
|---|---|
| KLU at a pivot threshold of 1e-2 | every transient at tt and ff except those below; at ss the divider, pump, filter, spur, settling and ten-cycle runs, the blocks bench's band16 and band24 runs and the loop bench's, 30 of the 40 duty oscillator runs and all 8 at ss and -40 °C, the Q-leading sweep's start and the trim bench's bank sweeps |
| KLU aborted, run again whole on the default solver | at ss every quadrature sample, the loop bench's two clocks-block runs, three tuning runs and band22 and band23 runs, the blocks bench's band22, band23, band and vcap runs, 10 of the 40 duty oscillator runs (samples 9, 10, 16, 18, 20, 22, 23, 34, 35 and 38), the trim bench's oscillator runs and the noise bench's open and tune23 runs; the bias bench at every corner; at tt the trim bench's open run and the duty oscillator runs of samples 1 and 3 |
| The default solver from the start | the tuning bench's Q-lagging sweeps; the noise bench's .noise decks (KLU breaks .noise), its ISF kick runs and its PFD run |

KLU at ss was not mended: at a threshold of 1e-3 it takes those runs past
their first time point, but then needs about five times the default
solver's Newton iterations (doc/notes/klu-solver.md), so an aborted run
costs only the seconds of its attempt.

On a 2-core machine the run's 612 CPU-minutes would need at least 306
minutes, or 237 at the speed the limits assume, with the loop bench's chain
(36 to 42 minutes a corner here, about 55 CPU-minutes a corner) far shorter
than that; CPU, not the chain, sets the time. To fit 120 minutes on 2 cores
CI needs at most about 240 CPU-minutes. Runs on two cores contend less than
eight on eight, which this run's figures do not show.

Cuts not made, which would bring the total towards 380 and 320
CPU-minutes, each estimated from the ledgers and not yet tried; each moves
figures and must be shown before and after:

| Cut | Estimated saving |
|---|---|
| The quadrature sample runs its second and third trim codes on from the settled first code, altering the trim bits, instead of starting each code again from the operating point (42 ns at tt and 36 ns at ss before 8 cycles today); the trim units would then have to settle within the run | about a third of the bench's CPU |
| The noise bench's two ISF kick runs (isf and unkicked, on the default solver) take KLU, as the oscillator runs of the other benches do at tt and ff | about 10 to 15 CPU-minutes at the limits' speed |
| The loop bench's two clocks-block runs start from the kept band's search run's settled state instead of from power-up | about 10 CPU-minutes at the limits' speed |
| The blocks bench, which the lpf_r1_half fault reruns at every corner, keeps the band that the loop bench's search measured at the same corner in the same run, and reruns only the filter-side runs | up to about 25 CPU-minutes at the limits' speed, if signoff's fault copy can reach those runs |

### Other targets

The other targets:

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
