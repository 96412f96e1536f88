# CML-to-CMOS buffer at ss and -40 C

The blocks bench runs at ss, 1.71 V and -40 C because the oscillator's high
end is held there. Its divider bench (benches/div_delay.sp) found no feedback
edge at that point: the CML divide-by-2 swings 0.58 V peak to peak on each
output around 1.46 V, but the c2c that follows it does not toggle. Its mirror
output (node y) sits near 0.29 V with about 50 mV of swing, and the
self-biased inverter after the coupling capacitor stays at its trip point.
The buffer's own bench (benches/c2c.sp) fails the same way there.

The cause is not established. At that point the bias block's current falls to
about 0.67 times nominal, the input common mode from the CML divider is high,
and the input pair appears to hold both drains low, so the mirror gives the
output node no current to swing with. A bench of the buffer's operating point
over its input common mode at ss and -40 C is the next step.

It is not fixed. The blocks bench prints divider_ok = 0 and no model figures
at that point, and the row osc_high_ss_cold, which needs only the oscillator,
is judged there. The case stands in signoff/pending.
