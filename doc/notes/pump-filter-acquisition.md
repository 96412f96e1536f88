# Pump bias filter slows the first cycles of acquisition

## Failure

With the pump's bias filters in cells/pump.sp (doc/notes/noise-pump-bias.md), the loop bench's ten cycles on transistors at ss corrected more slowly than before, and the model's agreement with them went from 7.25 % (CI run before the filters) to 11.02 % (`signoff sim signoff/himqo.toml loop --corner ss` before the CI run in the README). The row still holds, but the first error fell less per cycle. Phase error at each fb edge of the ten-cycle run at ss, in ps (schematic; the same deck with one change each, run once before the CI run):

| Cells | edge 1 | 3 | 5 | 7 | 9 | 11 |
|---|---|---|---|---|---|---|
| Pump before the filters | 222.3 | 187.2 | 128.6 | 69.1 | 23.2 | -5.8 |
| Pump with both filters | 222.4 | 189.6 | 140.9 | 90.9 | 46.4 | 9.4 |
| Both filters, no XCFP (UP side's capacitor) | 222.4 | 190.2 | 142.5 | 93.4 | 49.2 | 12.3 |
| Both filters, no XCFN (DN side's capacitor) | 222.4 | 187.0 | 127.5 | 66.0 | 17.4 | -13.7 |

## Cause

Before Lock the filters' switches are on, so XCFN's 23 pF hangs on vbn through the switch. vbn is the output of the replica amplifier, whose output stage runs at about 5 uA, and the replica loop must move vbn as vctrl moves during acquisition. The added load slows that loop, and the DN groups' current lags what vctrl needs for the first tens of nanoseconds. The UP side's capacitor sits on vbp, a diode node outside the reference loop, and leaves the response as it was. The pump bench's Icp does not show it: with vctrl held by 200 pF, Icp at 0.2 and 2 ns of skew is within 0.3 % of the cells before the filters, engaged or shorted.

## Fix

Not made yet; the row model_agreement holds at every corner, and the item stands in signoff/pending (pump_filter_acquisition). Two ways out, each to be weighed against the jitter: leave the DN side without its filter (its own output fingers already set most of the DN current's noise, so the pump's share would rise by an estimated 25 %), or give the replica amplifier an output stage strong enough for the capacitor and check the replica loop's margin with it.
