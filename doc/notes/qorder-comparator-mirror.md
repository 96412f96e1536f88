# Order detector comparator

qorder reads its two CML flip-flops with one comparator, two NMOS pairs into a PMOS mirror, followed by an inverter. In the first version the mirror was pfet_01v8 of 1 um by 0.5 um. The bench showed q_lags high for Q lagging and for Q leading, although both flip-flops held the right values.

A standard PMOS of 1 um by 0.5 um needs about 1.5 V of gate drive for 20 uA, so the mirror pulled both of its nodes down to about 0.35 V and the output never rose.

The mirror is now pfet_01v8_lvt, 2 um by 0.35 um, near 0.6 V at 20 uA. q_lags now reads 1 with Q lagging and 0 with Q leading at tt, ss and ff. The kit models the low-threshold PMOS only from 0.35 um length, and a shorter device stops the run.
