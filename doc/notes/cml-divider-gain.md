# CML divider latch gain

The first cml_div2 with low-threshold tails used 6 um track pairs, 3 um hold pairs and 850 ohm loads on 600 uA tails. In the divider bench at tt it did not divide. Both outputs sat at the same level and moved only with the clock's common-mode ripple, about 0.15 V peak to peak.

The cause was too little gain around each latch. At 300 uA a 3 um standard NMOS runs near 0.4 V of overdrive, so gm R came to about 1.3, and the loaded latch could not regenerate. The balanced state was stable.

The track pairs are now 8 um, the hold pairs 6 um and the loads 1.1 kohm, which gives gm R near 2.5. The bench then divides at every frequency it tries, 1.0 to 6.5 GHz, at tt, ss and ff, with 0.6 to 0.8 V of swing per side. If you shrink the latch devices to save clock load, check that the divider still leaves its balanced state from a symmetric start.
