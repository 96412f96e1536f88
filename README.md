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
4.224 GHz Quadrature LC-VCO, section 2). The coupling ratio is m = 0.5. An
AC-coupled accumulation varactor and a 5-bit binary MIM bank tune each tank,
and small switched varactors trim the I/Q phase.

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
    └──────► control logic (not built yet) ──► band, trim, icp, swap
```

## Results

The table gives the state of the first closed loop. "Schematic" figures come
from ngspice on the cells with the kit's models, junction areas and estimated
wire loads; no layout is extracted yet. "Model" figures come from a
behavioural or linear model. Each figure names its run: `loop` is the
sign-off bench at that corner (`make loop`), `loop-whole` is `make loop-whole`,
and other names are block benches (`make bench BENCH=NAME`). Rows of the
specification that are not met or not built yet are listed in
`signoff/pending`.

| Figure | Value | Specification | Run | Source |
|---|---|---|---|---|
| Closed loop locks at tt (lock_typical) | locked = 1 | at least 1 | `loop` at tt | schematic, with a behavioural oscillator and divider in the settling run |
| Settling from a 0.5 ns phase error, tt | 0.81 µs | | `loop` at tt, settling run | behavioural oscillator and divider, transistor bias, PFD, pump and filter |
| Static phase error, tt | -28.9 ps | | `loop` at tt, settling run | as above |
| Divide count in each of ten reference cycles, tt | 32 | 32 | `loop` at tt, ten-cycle run | schematic |
| vctrl step after a 0.30 ns late feedback edge, tt | +89 mV | the sign of the error | `loop` at tt, ten-cycle run | schematic |
| Whole loop on transistors at tt | locked = 1, static error -66.5 ps and still creeping | at least 1 | `loop-whole` | schematic |
| Supply power in lock, tt (power) | 24.16 mW | at most 36 mW | `loop` at tt, ten-cycle run | schematic |
| Q lag at the clkbuf_16 outputs, tt | 90.13° (q_lags = 1) | 90° | `loop` at tt, ten-cycle run | schematic |
| Duty cycle at the clkbuf_16 outputs, tt, no mismatch | 48.76 % (I), 48.78 % (Q) | 47 to 53 % under mismatch | `loop` at tt, ten-cycle run | schematic |
| Kvco at vmid, band 16, tt | 140.7 MHz/V | 100 to 150 MHz/V (plan) | `loop` at tt | schematic |
| Capacitance on vctrl, both cores, tt | 0.79 pF | 0.65 to 1.2 pF (plan) | `loop` at tt | schematic |
| Icp at code 3, tt | 295 µA | 300 µA (plan) | `loop` at tt | schematic |
| Bandwidth and margin from the measured Kvco, vctrl capacitance and Icp, tt | 2.42 MHz, 72.1° | 1.5 to 3 MHz, at least 55° | `loop` at tt | model (linear estimate, no PFD delay) |
| Bandwidth and margin over the plan's spreads | 1.71 to 2.63 MHz, at least 66.0° | 1.5 to 3 MHz, at least 55° | `loop_behavioural` | model |
| Oscillator range, band 0 at 0.45 V to band 31 at 1.35 V | 2.909 to 3.591 GHz (tt), 2.801 to 3.462 (ss), 3.035 to 3.683 (ff) | 3.12 to 3.28 GHz covered | `osc_cover` | schematic, Q-lagging mode only |
| Least overlap of adjacent bands | 45 MHz (tt), 12 (ss), 44 (ff) | at least 10 MHz | `osc_cover` | schematic |
| Kvco at vmid, ss and ff | -8 MHz/V (ss), 114 (ff); -11.5 at band 22 (ss) and 79 at band 11 (ff) in `loop` | 100 to 150 MHz/V (plan) | `osc_cover`, `loop` | schematic, missed at ss and ff |
| I/Q phase step of one trim code, tt | 0.44° | at most 0.5° (plan) | `osc` | schematic |
| Worst UP/DN mismatch over the pump window | 0.066 % (tt), 0.049 % (ss), 0.084 % (ff) | at most 2 % (plan) | `pump` | schematic |
| Jitter, reference spur, lock time, I/Q error after trim, model agreement | not built yet | | | |

### Loop bench at each corner

The loop bench first measures Kvco, the capacitance on vctrl and Icp at the
preset band with the oscillator, dividers, buffers, bias and pump on
transistors. The whole loop on transistors takes about 8 s of CPU for each
simulated nanosecond (690 MOSFETs, 4 to 5 ps steps), so about two hours a
corner, which is beyond the bench's time limit. In its place the bench runs
the two runs that the specification allows: a settling run from a 0.5 ns
phase error, with transistor bias, PFD, pump and filter but a behavioural
oscillator and divider fitted to the measured Kvco, frequency and vctrl
capacitance, and ten reference cycles of the whole PLL on transistors, started
at the vctrl that gives 3.2 GHz with the feedback 0.1 ns late. locked is 1
when the settling run is locked, every feedback period holds 32 oscillator
cycles, and the late feedback raises vctrl and shrinks the error.

The lock rule is the same in every run: over the last 20 reference cycles
every reference edge has a feedback edge, the phase error moves by at most
20 ps peak to peak, its mean is within 100 ps, and every feedback period is
within 20 ps of 10 ns. settle_us is the time from the first reference edge
after which the error stays within 10 ps of its final mean.

This is what the loop bench printed at each corner in the CI run of this
commit's tree on a clean clone (`bash .ci/run`, 2084 s in all on 8 cores, with
one other simulation running beside it).

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| settle_locked (settling run) | 1 | not run | 1 |
| settle_us (settling run) | 0.81 | not run | 0.96 |
| static_phase_error_ps (settling run) | -28.93 | not run | -12.21 |
| transistor_count_min / max | 32 / 32 | not run | 32 / 32 |
| transistor_correction | 1 | not run | 1 |
| transistor_first_error_ps | 302.4 | not run | 802.3 |
| transistor_vctrl_step_mv | 89.0 | not run | 192.4 |
| power_mw | 24.16 | not run | 26.47 |
| iq_phase_deg | 90.13 | not run | 90.43 |
| q_lags | 1 | not run | 1 |
| duty_i_pct / duty_q_pct | 48.76 / 48.78 | not run | 50.77 / 50.80 |
| kvco_mhz_per_v | 140.73 | -11.53 | 79.48 |
| vctrl_cap_pf | 0.793 | not printed | 0.888 |
| icp_ua | 295.2 | not printed | 367.3 |
| f_preset_ghz (band) | 3.1977 (16) | 3.2216 (22) | 3.2044 (11) |
| fc_estimate_mhz / pm_estimate_deg | 2.417 / 72.08 | not printed | 1.722 / 70.48 |
| CPU of the bench (s) | 1865 | 441 | 2080 |

At ss Kvco at vmid is negative, so the bench stops after its parameter run and
prints locked = 0. The row lock_corners is therefore open, as
`signoff/pending` says. At ff the feedback's first edge comes 0.5 ns later
than at tt, so the ten-cycle run starts with a larger error. `signoff run`
ended `SIGNOFF OPEN`, with lock_typical and power met at tt.

### Whole loop on transistors

`make loop-whole` runs every block on transistors, from band 16 at the vctrl
that the parameter run gives for 3.2 GHz, with the feedback edge late, for
950 ns of simulated time with a 5 ps largest step. Its run at tt took 6479 s
of CPU for the loop alone and printed:

| Figure | Value |
|---|---|
| locked | 1 |
| initial_phase_error_ps | 74.7 |
| settle_us | 0.69 |
| static_phase_error_ps (mean of the last 20 cycles) | -66.5 |
| phase_error_spread_ps (last 20 cycles) | 10.3 |
| fb_period_error_ps | 0.74 |
| count_min / count_max | 32 / 32 |
| power_mw | 25.2 |
| iq_phase_deg, q_lags | 90.14, 1 |

The run was made before the 100 fF wire estimate moved from the buffer
outputs to the clkbuf_16 outputs, so its power and its duty cycle (read then at
the buffer outputs, where the swing is not rail to rail) are not comparable
with the loop bench's, and the duty figure is not given here. The phase error
and vctrl against time are in `doc/plots/lock_tt.png`, made by
`scripts/plot_loop.py` from this run's trace. The lock rule holds, but the
error is still creeping towards the settling run's -29 ps by about 5 ps over
the last 20 cycles. The oscillator's frequency drifts for hundreds of
nanoseconds after start-up while the varactor bias recharges through the bias
block's high-impedance vvar divider, and the loop follows that drift
(doc/notes/qvco-vvar-drift.md).

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each row of the specification |
| ngspice 45 | every simulation |
| the SKY130 kit under `$PDK_ROOT` (sky130A) | device models and the standard cells that the divider and PFD use |
| Tcl 8.6 with tcltest, make | the bench scripts and the tests |
| Python 3 with matplotlib | the lock plot only (`make plots`) |

`signoff run signoff/himqo.toml` ends with one verdict line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, with its reason.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first runs the
main job, the closed loop at tt. The second runs the tests: the unit tests of
the measurement code and the whole sign-off.

```
sh scripts/install.sh && make loop
sh scripts/install.sh && make test
```

CI (`bash .ci/run` on a clean clone) took 2084 s with one other simulation
running beside it, and 1425 s on its own after the last change to the loop
script, which printed the same figures. The loop bench takes almost all of
it. The loop bench runs its three corners side by side, one
core each.

Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=osc CORNER=ss` | one block bench at one corner, in `build/bench/BENCH/CORNER` |
| `make behavioural` | the behavioural loop that sized the filter (model figures) |
| `make loop-whole` | the whole loop on transistors at tt from the preset (over an hour of CPU) |
| `make plots` | the lock plot from the last `make loop-whole` run (needs matplotlib) |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file. The leaf blocks are listed cells; `qvco`, `clocks` and `himqo` are the parents |
| `benches/` | plain ngspice decks: one bench a block, the loop decks and the behavioural loop |
| `scripts/` | the bench runner, the loop bench and its measurements, the plot script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | the design review, the logic description, design notes and plots |
