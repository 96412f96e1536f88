# Control logic

The control logic is not built yet. This page is the description it will be
built to, and the logic bench will check it.

The logic runs on the 100 MHz reference. A Gray counter runs on fb, and the
Johnson phase ph[3:0] crosses through two-flop synchronisers, which gives 1/8
of a reference cycle of resolution. One phase count over 32 cycles is
12.5 MHz at the oscillator.

## Sequence

| Step | Action | Budget |
|---|---|---|
| Bias | assert en, wait 100 cycles | 1.0 us |
| Start | vco_en, preset vctrl to vmid, pump off, band 16 | 0.2 us |
| Order | read q_lags, set swap if Q leads | 0.1 us |
| Search | five binary steps, three counting 32 cycles and two counting 128, each after 5 cycles of settling | 3.8 us |
| Check | count the final code and its nearer neighbour for 128 cycles each, keep the closer | 2.6 us |
| Acquire | release preset, enable the pump | 1 to 4 us |
| Lock | sampled phase within +-1 count for 128 cycles | 1.3 us |

The whole sequence takes at most 13 us, against the specification's 20 us.

## Loss of lock

Lock is judged from phase, because a loop that slips less than one count a
window would pass a count test. A phase move of 2 counts, a change of q_lags,
or vlo or vhi in lock sets a sticky loss-of-lock flag. vlo or vhi in lock also
sets the drift flag.

With auto restart enabled, loss of lock restarts the sequence from the Start
step with the oscillator left on. Preset is asserted, the pump is disabled
and band 16 is selected before the Order step reads q_lags again. A restart
from a later step would search with the loop closed, so neighbouring bands
would count nearly the same and the search could keep a band whose vctrl sits
at the window's edge.

cal_fail is set, and lock is never asserted, when the final count is more than
one band from the target or lock does not come within 15 us of the release of
preset.

## Registers

Eight-bit registers on a 4-bit address hold control (enable, auto restart,
forced band, forced trim, icp), band, trim, status (lock, loss of lock, drift,
cal_fail, swap, state) and the last count. The trim code t runs from -15 to
+15 and is clamped there. It sets 16 + t units on the I bank and 16 - t on the
Q bank. You set it from a measurement at test or in the PHY's training.

## Bench cases

The logic bench closes its loops around the loop model and must hold at
least these cases: target at band 0, target at band 31, target between two
bands, target out of range (cal_fail), a plant slipping 0.8 counts a window
(must not lock), vctrl drift to vhi with auto restart (vctrl must be back
near vmid before the search starts), a flip of the quadrature order in lock,
and both ends of the trim.
