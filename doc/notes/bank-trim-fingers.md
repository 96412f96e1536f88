# Trim varactors as separate fingers

The schematic gave each trim unit's varactor as one instance with vm = 4 to 64. LVS counts only m as a multiplier, and the drawn unit is separate fingers of w = 1 um, l = 0.18 um, so the schematic now gives m = 4 to 64, one instance for each finger.

The two forms differ. The kit's model adds a fixed 0.15 fF from the well to the substrate on each instance, which vm does not multiply. Each drawn finger has its own well, so m is the form that describes the layout. The unit capacitance at 3.2 GHz at tt, behind its series MIM, changes as follows.

| Unit | vm, t = 0 | m, t = 0 | vm, t = vdd | m, t = vdd | Step change |
|---|---|---|---|---|---|
| 1 (m = 4) | 3.753 fF | 3.907 fF (+4.1%) | 3.814 fF | 3.964 fF (+4.0%) | -5.5% |
| 2 (m = 8) | 6.688 fF | 7.084 fF (+5.9%) | 6.821 fF | 7.208 fF (+5.7%) | -6.9% |
| 4 (m = 16) | 12.514 fF | 13.407 fF (+7.1%) | 12.795 fF | 13.666 fF (+6.8%) | -7.7% |
| 8 (m = 32) | 24.141 fF | 26.037 fF (+7.9%) | 24.720 fF | 26.568 fF (+7.5%) | -8.2% |
| 16 (m = 64) | 47.381 fF | 51.288 fF (+8.3%) | 48.555 fF | 52.364 fF (+7.8%) | -8.4% |

The unit capacitance is not kept within 1%. Fewer, wider fingers can match it: three fingers of w = 1.585 um for the smallest unit come within 0.3% at both trim levels. But they raise the trim step by 16%, which would take the first code from about 0.44 degree to about 0.51 degree, past the 0.5 degree a code that the trim needs. The fingers stay at w = 1 um, and the trim step falls by 5 to 8%.
