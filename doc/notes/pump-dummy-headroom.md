# Pump: dummy amplifier headroom at the top of the window

In the first pump, the dummy node lagged vctrl by up to 250 mV at vctrl = 1.35 V (tt), and the
replica node by 75 mV.

Both amplifiers used standard-threshold devices for their current mirrors. Their PMOS diodes sat
about 0.9 V below VDD, which left the low-threshold NMOS input pair with about 50 mV of
drain-source voltage when vctrl was near the top of the window. The pair left saturation and
the gain collapsed.

The mirror devices of both amplifiers are now nfet_01v8_lvt and pfet_01v8_lvt. The dummy node
tracks vctrl within 8 mV at tt and ss and 9.3 mV at ff over 0.45 V to VDD - 0.45 V, and the
replica node within 8.1 mV. Note that pfet_01v8_lvt needs L of at least 0.35 µm, so the PMOS
steering switches use L = 0.35 µm.
