# Loop sizing

The loop is sized with the behavioural loop deck (benches/loop_behavioural.sp). It closes the loop in the phase domain for an `.ac` of the open-loop gain, then runs a behavioural PLL in transient from a 1 ns phase error. Every figure on this page is a model figure from that deck, not a transistor result.

## Chosen values

| Parameter | Value | Deck parameter |
|---|---|---|
| Pump current Icp | 300 uA | `icp_ua` |
| R1 | 12 kohm | `r1_kohm` |
| C1 | 35 pF | `c1_pf` |
| C2 (MIM) | 0.1 pF | `c2_pf` |
| Varactor load on vctrl | 0.9 pF nominal, 0.65 to 1.2 pF | `cvar_pf` |
| Kvco at vmid | 125 MHz/V nominal, 100 to 150 MHz/V | `kvco_mhz` |
| Divide ratio | 32 | `ndiv` |

The zero sits at 380 kHz and the pole, set by R1 and C2 plus the varactors, near 13 MHz. The lpf bench measures the kit devices of cells/lpf.sp at 12.0 kohm, 35.0 pF and 0.103 pF at tt (the extra 3 fF on C2 is the resistor's parasitic at the vctrl end).

## Open-loop figures

Bandwidth is the open-loop unity-gain frequency.

| Case | Kvco (MHz/V) | Cvar (pF) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| nominal | 125 | 0.9 | 2.18 | 71.1 |
| cvar065 | 125 | 0.65 | 2.21 | 73.3 |
| cvar120 | 125 | 1.2 | 2.15 | 68.5 |
| kvco100 | 100 | 0.9 | 1.77 | 70.5 |
| kvco150 | 150 | 0.9 | 2.59 | 70.9 |
| kvco150_cvar120 | 150 | 1.2 | 2.55 | 68.0 |
| kvco100_cvar065 | 100 | 0.65 | 1.78 | 72.4 |
| spread_high | 150 | 1.2 | 2.63 | 66.0 |
| spread_low | 100 | 0.65 | 1.71 | 72.0 |

The spread cases also move R1 by +18 % or -16.5 % (the kit corner together with temperature, as the lpf bench measures it), the MIM capacitors by 11.5 % the other way, and the supply by 5 %. Icp is a share of VDD across a res_high_po resistor, so Icp follows VDD/R and the product Icp R1 moves with the supply only. Over all cases the model gives 1.71 to 2.63 MHz and at least 66.0 degrees, inside the specification's 1.5 to 3 MHz and 55 degrees. The PFD's sampling delay (about 4 degrees) is not in the linear model.

## Settling

From a 1 ns phase error at the nominal values, the phase error stays within 10 ps after 1.16 us (`settle_us`) and ends at 0.19 ps after 3 us. The first overshoot is about 100 ps.

## Running the deck

Run `tclsh scripts/runbench.tcl loop_behavioural tt`. The deck uses no kit model, so every corner gives the same figures. To refit, you change the parameters at the top of the deck, for example Kvco and Cvar from the oscillator bench at a corner, and rerun. It takes about 3 s of CPU.
