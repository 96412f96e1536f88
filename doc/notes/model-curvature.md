# Curvature of f(vctrl) in the loop model

## Failure

The loop bench started from the checked neighbour band at ff (`make loop-neighbour CORNER=ff`, band 11 where the search keeps 10, fb early) locked, but the model read 27.63 % against the settling run, against the row's 20 %. In that start vctrl falls from the band's lock at 0.808 V to about 0.705 V, and the model took the clocks block's gain at lock, 101.8 MHz/V, over the whole excursion. The settling run's own oscillator is not linear: it runs at f0 + f1 (v - v_lock) + f2 (v - v_lock)², with f2 from the oscillator bench's fit over ±0.25 V about the lock.

## Fix

The loop bench now writes that same f2 into the model's parameters (kvco2_hz_per_v2), and the sampled loop integrates Kvco x + Kvco2 x² exactly between events, x being vctrl's excursion. A trace that starts δ from the lock vctrl starts the model Kvco δ + Kvco2 δ² off, with a gain of Kvco + 2 Kvco2 δ there (model/loop.py start_loop). tests/test_model.py checks the integral against a quadrature and that a curved model's own trace, started 100 mV below lock, reads 0 with the curvature and more than 1 % without it.

## Figures

model_error_pct (settling part / ten-cycle part), on the traces of loop runs made before the CI run in the README, on this tree's cells; the linear column is the same traces read without the curvature:

| Run | f2 (MHz/V²) | Linear | With curvature |
|---|---|---|---|
| loop, tt | -1.0 | 8.30 (5.54 / 8.30) | 8.29 (5.49 / 8.29) |
| loop, ss | -40.9 | 11.02 (8.71 / 11.02) | 10.02 (6.93 / 10.02) |
| loop, ff | +79.1 | 9.23 (5.36 / 9.23) | 11.43 (4.41 / 11.43) |
| loop-neighbour, ff, band 11 | +124.3 | 23.95 (23.95 / 16.50) | 18.87 (18.87 / 11.21) |

The settling part improves wherever the excursion is large, because the model now has the settling oscillator's own shape. At ff from the kept band the ten-cycle part rose from 9.23 to 11.43 %: the transistor oscillator's curvature near its lock is not the oscillator bench's fit, which spans ±0.25 V. All four stay within the row's 20 %.
