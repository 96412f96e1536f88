# Loop model

The loop model (model/loop.py, with the time-domain loop in model/sampled.py) describes HIMQO's integer-N charge-pump loop: a 100 MHz reference, a tri-state PFD with a reset delay, a pump of current Icp, a passive second-order filter, an oscillator of gain Kvco and a divide-by-32 with a fixed delay from the tank to fb. The filter is R1 in series with C1, both across C2. Here C2 is the filter's own capacitor plus the varactors on vctrl. Every figure it prints is a model figure. It needs Python 3 with NumPy and SciPy (`sh scripts/install.sh` installs them).

## Equations

The open-loop gain is

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    G(s) = (Icp / 2π) Z(s) (2π Kvco / s) / N exp(-s Td),  Td = Tref / 2 + divider delay

Bandwidth is the frequency where |G| = 1 and the phase margin is 180° + arg G there. The zero sits at 1 / (2π R1 C1) and the pole at (C1 + C2) / (2π R1 C1 C2).

The time-domain model follows the loop edge by edge. The PFD sets UP on a reference edge and DN on an fb edge, and clears both one reset delay after both are set. An edge that arrives during the reset is lost, so the detector's range is ±2π and the loop slips cycles when the error grows beyond it. Between events the pump current is constant, and the filter is integrated exactly:

    dq/dt = i,  dd/dt = i / C2 - d / τp,  τp = R1 C1 C2 / (C1 + C2)
    vctrl = vmid + (q + C1 d) / (C1 + C2)

where q is the charge on both capacitors and d the voltage across R1. UP delivers Icp (1 + m/2) and DN Icp (1 - m/2), with m the pump mismatch. The oscillator runs at N fref + Δf + Kvco x + Kvco2 x², with x = vctrl - vmid, where Δf is the frequency error at vmid and Kvco2 the tuning's curvature (zero unless the parameter file gives it), and fb follows each N-th tank cycle by the divider delay. The phase error of reference edge k is fb edge k less reference edge k, positive when fb is late.

The pump holds its current only inside its window, 0.45 V from each rail. Where it would push vctrl beyond, the model holds vctrl at the window's edge and C1 charges through R1 alone. This is a conservative stand-in for a pump whose current falls outside the window. It matters only for large initial errors in acquisition. With the limit at the rails in place of the window, the acquisition of the example below would take 0.17 µs instead of 0.44 µs.

## Inputs

The sign-off bench writes one JSON file at each corner. Every value is in SI units.

| Key | Meaning |
|---|---|
| `corner` | corner name, for example tt |
| `f_ref_hz` | reference frequency |
| `divide_ratio` | N, a whole number |
| `kvco_hz_per_v` | Kvco, which must be positive (the blocks bench gives it at vmid, the loop bench at the lock vctrl) |
| `vctrl_cap_f` | varactor capacitance on vctrl, added to C2 |
| `icp_a` | pump current |
| `icp_mismatch` | (Iup - Idn) / Icp |
| `r1_ohm`, `c1_f`, `c2_f` | filter |
| `divider_delay_s` | delay from tank to fb, shorter than Tref / 2 |
| `pfd_reset_delay_s` | PFD reset delay, shorter than Tref / 2 |
| `vdd_v` | supply, which sets vmid = VDD / 2 and the pump window |
| `tuning` | optional rows `[band, vctrl_v, f_hz]` of the oscillator's tuning |
| `ripple_file` | optional vctrl in lock, two columns (time_s, vctrl_v), relative to the JSON file's folder unless absolute |
| `lock_vctrl_v` | optional lock vctrl, from which `compare` takes each trace's start offset |
| `kvco2_hz_per_v2` | optional curvature of f(vctrl), its second-order coefficient, which the loop bench takes from the oscillator bench's fit, as its settling run's oscillator does |

A missing or garbled file, a missing key, or a value of the wrong kind stops the model with a message and a non-zero exit.

## Running it

| Command | Prints |
|---|---|
| `python3 model/loop.py figures PARAMS.json` | the figures below |
| `python3 model/loop.py compare PARAMS.json SETTLE_TRACE TRANSISTOR_TRACE` | `model_error_pct`, `model_error_settle_pct`, `model_error_transistor_pct` and each trace's start offset |
| `python3 model/loop.py step PARAMS.json STEP_S [CYCLES]` | a trace of the phase-step response (`time_s phase_error_s`, 300 cycles unless given) |
| `python3 model/loop.py budget PARAMS.json` | the bandwidth range and least margin over the spreads |

Figures go to standard output as `name = value` lines and progress goes to standard error. A figure that is not finite fails the run, and nothing is printed as zero in place of a check that could not run.

| Figure | Unit | Meaning |
|---|---|---|
| `bandwidth_mhz` | MHz | unity-gain frequency of G |
| `phase_margin_deg` | degree | margin at that frequency, with Td |
| `fc_over_fref` | | bandwidth over fref |
| `zero_hz`, `pole_hz` | Hz | filter zero and pole |
| `lock_time_us` | µs | the logic's whole sequence from enable |
| `steps_us` | µs | the fixed steps, Bias through Check |
| `search_us` | µs | the Search step alone |
| `acquire_us` | µs | worst acquisition, up to the start of the lock count |
| `residual_offset_mhz` | MHz | frequency error that acquisition starts from |
| `spur_dbc`, `spur_2_dbc` | dBc | reference spur at fref and 2 fref, with a ripple file only |

For the example parameters (tests/cases/model_tt.json, at tt) `figures` prints a bandwidth of 2.1915 MHz, a margin of 67.88°, fc / fref = 0.0219, the zero at 378.9 kHz and the pole at 15.12 MHz, and a lock time of 9.45 µs (7.73 µs of fixed steps, 0.44 µs of acquisition and 1.28 µs of lock count).

## Lock time

The fixed steps follow the sequence of the control logic (doc/logic.md) in reference cycles.

| Step | Cycles |
|---|---|
| Bias | 100 |
| Start | 20 |
| Order | 10 |
| Search | 5 × 5 settling, then 32, 32, 32, 128 and 128 counting |
| Check | 2 × (5 + 128) |

Acquisition starts with vctrl at vmid, the filter at rest and the worst frequency error that the search can leave. That error is half the largest spacing of adjacent bands at vmid, taken from the tuning table by interpolation in each band's rows, plus one count of N fref / 256 (12.5 MHz). Without a table the spacing is taken as 19 MHz. The model tries both signs of the error and eight initial phases from -Tref / 2 in steps of Tref / 8. Each run ends at the first reference edge after which the wrapped phase error stays within ±Tref / 8 (1.25 ns, one Johnson count) for 128 cycles, and the lock count of those 128 cycles is added. A run that has not locked 15 µs after release fails, as cal_fail would.

## Reference spur

The ripple file holds vctrl from a PFD, pump and filter run in lock. The model cuts it to the largest whole number of reference periods, takes the Fourier amplitude V of vctrl at fref (exactly, for the piecewise-linear waveform between samples), and gives the sideband of narrowband FM

    spur_dbc = 20 log10(Kvco V / (2 fref))

and likewise at 2 fref for `spur_2_dbc`. A file that holds less than one reference period fails.

## Agreement with simulated traces

The model is scored against two traces of the loop bench at the same corner. The settling trace comes from the run with a behavioural oscillator and divider fitted at that corner, and the transistor trace holds the ten reference cycles of the run on transistors. Each trace holds the phase error (fb less reference) at each reference edge of a run started with a phase step, and vctrl at that edge. Its columns are time_s, phase_error_s and vctrl_v, and a header line may give other units (time_us, phase_error_ps). Each trace must hold at least 10 points. A missing, short or garbled trace fails the run, and so does a call with one trace.

The model takes every parameter from a bench at that corner and never from the step response: Kvco at the lock vctrl from the two clocks-block runs, Icp from the pump bench with vctrl held at the fitted lock level, R1, C1 and C2 from the filter bench, the capacitance on vctrl from the oscillator bench and the divider's delay from the divider bench. The parameter file also gives the lock vctrl v_lock and the curvature Kvco2, and a trace that starts at v0 = v_lock + δ starts the model Kvco δ + Kvco2 δ² off N fref, with a gain of Kvco + 2 Kvco2 δ there.

The static phase error is not part of the step response. The settling trace's final mean e_final (the mean of its last 20 points, or of its last half for a trace shorter than 40 points) is taken as the loop's static error, and each trace's step is its first error less e_final. The model steps by that amount from its own static error m_final, with the filter at rest, and is read at the trace's times. For each trace

    part = 100 max |(e_model(t) - m_final) - (e_sim(t) - e_final)| / |e_sim(0) - e_final|

over the trace's points. `model_error_pct`, which the model_agreement row judges, is the worse of the two parts, and both are printed beside it (`model_error_settle_pct`, `model_error_transistor_pct`). The model's m_final is the final mean of its own response over the settling trace's times, and it is zero for a file with no PFD reset delay.

The transistor trace is measured against the settling trace's final mean and not its own. Ten cycles are a fraction of the settling time, so their last points still carry much of the step, and the settling run is the bench's estimate of where the loop comes to rest. That estimate is the transistor loop's own, because the settling run's fb comes from the divide-by-8 on transistors through its output buffer into the detector, as in the PLL (doc/notes/loop-feedback-edge.md), and its oscillator locks where the clocks block does, with the clocks block's gain there.

A trace equal to the model's response plus a constant reads 0 %, whatever the constant, and a bump of 10 % of the step at one reference edge, after the first and outside the final mean, reads 10 % in that trace's part and in `model_error_pct`, whichever trace carries it. A trace of the model started Kvco x 5 mV fast reads 0 % when its vctrl column starts 5 mV above v_lock, and a trace of a curved model started 100 mV below v_lock reads 0 % with the curvature given and more than 1 % without it. The exact integral of x² between events matches a numerical quadrature. A trace equal to 1.2 times the model's own response also reads about 0 %, because the model then steps by the larger amount and the loop is linear. The rule itself reads 20 % where the model's response is 1.2 times the trace's. tests/test_model.py checks each of these.

## Spread budget

`spread_budget` in model/loop.py evaluates bandwidth and margin at every corner of Kvco ±20 %, Icp ±5 %, R1 ±14 % and C1 and C2 ±11.5 %, optionally over a range of varactor capacitance. By default Icp also moves as 1 / R1, because the pump current is a share of VDD across a resistor of the same kind as R1. It serves documents and is not part of sign-off. For the example parameters `budget` prints 1.675 to 2.753 MHz and at least 65.1°. Over 0.65 to 1.2 pF of varactor (`spread_budget(loop, cvar=(0.65e-12, 1.2e-12))`) it gives 1.646 to 2.775 MHz and at least 61.4°, and without the tracking of Icp 1.456 to 3.107 MHz and at least 59.8°.

## Limits of the model

The tuning is a parabola about the lock vctrl at most; the bandwidth, margin, lock-time and spur figures take Kvco alone. The loop model itself holds no noise; model/noise.py shapes each noise source by this loop's transfer for the jitter estimate. Loss of lock, restart and the logic's own timing are not modelled beyond the fixed cycle counts above.

## Tests

Run `python3 -m unittest discover -s tests -p 'test_*.py'`. The tests check a hand-worked bandwidth and margin, the step response against the linear continuous-time loop at fref / fc = 456, the static error from the pump mismatch, a cycle slip, the spur of a synthetic ripple, the agreement rule on traces with a known answer, and the failure of missing or garbled inputs.
