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
RESULT_ROWS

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

CORNER_TABLE

WHOLE_LOOP

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each row of the specification |
| ngspice 45 | every simulation |
| the SKY130 kit under `$PDK_ROOT` (sky130A) | device models and the standard cells that the divider and PFD use |
| Tcl 8.6 with tcltest, make | the bench scripts and the tests |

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

CI_TIME

Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=osc CORNER=ss` | one block bench at one corner, in `build/bench/BENCH/CORNER` |
| `make behavioural` | the behavioural loop that sized the filter (model figures) |
| `make loop-whole` | the whole loop on transistors at tt from the preset (over an hour of CPU) |
| `make plots` | the lock plot from the last `make loop-whole` run |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file. The leaf blocks are listed cells; `qvco`, `clocks` and `himqo` are the parents |
| `benches/` | plain ngspice decks: one bench a block, the loop decks and the behavioural loop |
| `scripts/` | the bench runner, the loop bench and its measurements, the plot script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | the design review, the logic description, design notes and plots |
