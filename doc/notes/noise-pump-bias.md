# Pump noise from its bias mirrors

## Cause

The noise bench put the pump's share of the jitter at 1.81 ps of 1.83 ps at tt and 2.28 ps of 2.29 ps at ss, against the specification's 1.5 ps for the whole loop and the plan's 0.7 ps for the pump and PFD. At tt the pump's noise current into vctrl with UP on read 2.7e-21 A²/Hz at 1 MHz, and 5.5e-21 A²/Hz with DN on, about a hundred times the channel noise of the output devices alone.

Per device, in a .noise run of the same deck at tt between 100 kHz and 10 MHz, the UP current's noise came from the reference loop (the amplifier's mirror load XMA0C and XMA0D, 43 %, its input pair, 14 %, the reference diode XMPD, 16 %, and RREF), and the DN current's from the replica's one DN unit XMRD (35 %) and the same reference loop. Each of these sets the gate of a 25 uA unit that the output groups copy twelve times at code 3, so the output carries the unit's noise current times twelve, 22 dB of power, while only the groups' own noise is shared among them.

## Fix

The output groups' gates now sit behind an RC low-pass each, vbp to vbpf and vbn to vbnf in cells/pump.sp: a 2.4 Mohm res_xhigh_po and about 20 pF of MOS gate, a pole near 3.4 kHz at tt. The replica units stay on the unfiltered vbp and vbn, so the replica loop is unchanged.

A resistor small enough that its own noise stays below the mirror noise in the pass band (below about 28 kohm at 2.4 mS of output gm) gives no useful pole on chip, so the pole sits below the 10 kHz where the jitter integral starts. There the resistor's noise voltage falls as (fp/f)², and what it leaves in the band goes as 1/(R C²): at 2.4 Mohm and 20 pF its current noise at 10 kHz is about 1.5e-20 A²/Hz, falling 40 dB a decade, against the unfiltered mirror noise of about 2.7e-19 A²/Hz there.

Such a pole takes about 50 us to settle, and the replica's vbn must follow vctrl while the loop acquires, so a kit switch across each resistor, driven by the same tail_short as the oscillator's tail filters, shorts it until Lock. The pump benches that judge the loop in lock (pump, pump_icp, spur, pfd and the noise decks) hold tail_short low; the settling run and the pump's preset bench hold it high.

## Attempts

Jitter from the noise bench at tt (model estimate from .noise and the impulse sensitivity function, `make noise CORNER=tt`). The first three rows come from the bench before it gave the res_xhigh_po bodies their thermal noise (doc/notes/noise-xhigh-po-body.md), so they leave out both the pump filters' resistors and the oscillator's tail-filter resistors.

| Attempt | jitter_ps | jitter_pump_ps | jitter_bias_ps |
|---|---|---|---|
| No filter | 1.828 | 1.814 | 0.122 |
| 1. 2.4 Mohm with each MOS capacitor's gate and drain swapped: about 10 fF of drain and overlap, so the pole sat near 50 kHz | 0.808 | 0.777 | 0.122 |
| 2. 2.4 Mohm with the gates on vbpf and vbnf, 20 and 23 pF, a pole near 3.4 kHz | 0.475 | 0.419 | 0.122 |
| 3. 4.8 Mohm, a pole near 1.7 kHz, on the bench that counts the resistor bodies' noise | 0.532 | 0.433 | 0.247 |

What remains of the pump's noise is the output fingers' own noise, mostly flicker of the DN groups (XMDFX, XMDB1, XMDB0), and the UP filter's resistor, which only larger fingers and more capacitance would lower.
