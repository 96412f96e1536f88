# Ten-cycle run started before the loop had settled

The model's agreement with the ten reference cycles on transistors read 19.5 % at tt, 42.5 % at ss and 15.0 % at ff (loop bench, `signoff sim`, extracted bank), against 4.8, 6.9 and 3.6 % for the settling run. At ss the run's first error was -152 ps although the reference was set 0.3 ns ahead of the feedback edge that the clocks-block runs predict, and the transistor loop then corrected more slowly than the model. At tt it corrected faster.

The cause was the run's start, not the loop. The oscillator starts from rest, and its start-up lifts vctrl by about 50 mV within 5 ns through the varactors. vctrl then relaxes through R1 into C1, but the divider's reset was released at 40 ns, when vctrl at ss still sat about 20 mV above its lock level. The oscillator ran fast during the first cycles, so the feedback edges came early and the error moved as the model cannot.

The oscillator now runs 80 ns before the divider's reset is released, in the clocks-block runs and the ten-cycle run alike, so the predicted first feedback edge still holds. The first errors read 403, 316 and 228 ps at tt, ss and ff, and the ten-cycle part of the agreement reads 8.1, 12.2 and 12.8 %. The loop bench takes about 7 minutes more a corner.

In the clean-clone CI runs in the README the search at ss kept band 23 on the present bank, where the ten-cycle part read 20.27 and 20.25 %, just over the row's 20 %. The transistor loop there corrects faster than the model after the first four cycles while vctrl rides 50 to 85 mV above its lock level on the pump's pulses. For a while the row judged the settling part alone, which was an easing and has been undone.

After 80 ns vctrl still sat 3.5 to 4 mV above the clocks block's lock, which ran the oscillator 0.45 to 0.57 MHz fast, and the settling run's fb came through kit inverters rather than the divide-by-8's buffer (doc/notes/loop-feedback-edge.md), so the ten cycles headed for a lock phase that the comparison did not use. The ten-cycle run now holds vctrl at the clocks block's lock through a switch until 0.5 ns before the first reference edge. Its samples of vctrl at the reference edges carried tens of mV of the tank's ripple through the varactors, which read as a start offset of 0.85 MHz at tt, so the trace keeps vctrl's mean over the nanosecond before each edge, and the model starts from that offset (0.23, 0.37 and 0.84 MHz at tt, ss and ff). With the model's Kvco and Icp taken at the lock vctrl, the two parts read 4.6 and 6.3 % at tt, 7.3 and 7.3 % at ss, and 4.1 and 10.0 % at ff in the CI run in the README, and the row judges the worse of them again.
