# Tail headroom at the tank common mode

The first divider and buffer mirrored the 20 uA bias into standard nfet_01v8 devices of 0.5 um length. The operating point showed the diode at 0.83 V for 20 uA, so the tails needed the same gate voltage, while the input pairs, driven straight from the tank at 0.9 V common mode, left only 30 to 60 mV across the tails. The buffer drew 0.57 mA instead of about 1 mA.

A standard NMOS of this length needs about 0.74 V at 10 uA/um even at 0.15 um, and more at 0.5 um, so there is no room for a tail under a pair whose gates sit at 0.9 V.

The diodes, tails, clock pairs and buffer input pairs are now nfet_01v8_lvt. The diode sits at 0.67 V and the tail nodes at 0.13 to 0.17 V with the inputs balanced. The pairs that see the divider's outputs (common mode near 1.5 V) stay standard devices. Keep low-threshold devices wherever a gate is driven from the tank.
