# Bank extraction with wire and via resistance

The bank's sign-off configuration and the QVCO benches simulate the project's own netlists, which `make layout` writes from the drawn GDS: `scripts/bank_extract.tcl` extracts it and `scripts/bank_reduce.py` reduces the resistance network. Magic extracts the devices and the wiring capacitance, then the resistance of every wire and via on every net except vss. The sign-off's own extraction with `parasitics = "rc"` could not be used, because Magic stopped with a segmentation fault. The fault comes in its resistance step on the substrate net that the 252 trim varactor fingers share as their third terminal. With vss left out of the resistance network (`extresist ignore vss`), the same extraction runs in about a second. Leaving vss as one node costs little, because vss carries almost none of the tank current.

The resistances are those of the kit's Magic technology file (sky130A.tech, extract section).

| Layer or via | Value |
|---|---|
| li | 12.8 ohm/sq |
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| diffusion contact, n | 185 ohm each |
| mcon | 9.3 ohm each |
| via1 | 4.5 ohm each |
| via2, via3 | 3.41 ohm each |

The script then merges the fingers of each trim bit and side into one varactor instance with m = 2 to 64, because the separate fingers (248 in the five-bit trim that was measured) made the QVCO transient about fifteen times slower than one instance a unit. It joins the fingers' well nodes into one, so the contacts of every finger stay in parallel between that node and the unit's wiring. The merge moved the bank's Q by 0.03% at band 0 and 0.13% at band 31 (tt), and its capacitance by less than 0.1 fF.

Magic's network holds 9787 resistors and 6580 capacitors, and a QVCO transient on it ran about eleven times as long as on the schematic. `scripts/bank_reduce.py` removes every inner node of a wire (one that is neither a port nor a device pin) by the star-mesh transform, which keeps the resistance between the remaining nodes exact at DC, and shares each removed node's capacitance among its neighbours by conductance. That leaves 1380 resistors and 594 capacitors in `build/layout/bank_rc.spice`, which `signoff/bank.toml` judges. Q and capacitance at band 0 and band 31 agree with the full network within 0.1% at tt. For the tanks in `signoff/himqo.toml` the script also merges the fingers of each switch into one device (`build/layout/bank_rc_merged.spice`, 825 resistors), with each finger's contacts kept in parallel. The oscillator bench at band 16 then takes 56 s of CPU time, against 36 s on the schematic, 89 s with every finger and 405 s on the full network. The merge reads the bank's Q at band 0 about 3% higher than with every finger (48.5 against 47.3 at tt) and 6% lower at band 31, which the tanks can carry. Both netlists match the schematic, and the pex check accepts their capacitance against Magic's own extraction.

## What the wiring does

You find these figures with `signoff sim signoff/bank.toml bank --corner CORNER`, and with `--schematic` for the schematic. Band 0 has every band capacitor in, and the trim sits at code 16.

| Corner | Q, schematic | Q, extracted | C diff, schematic | C diff, extracted |
|---|---|---|---|---|
| tt | 84.5 | 52.1 | 1178 fF | 1276 fF |
| ss | 54.3 | 37.8 | 1325 fF | 1426 fF |
| ff | 161.7 | 77.1 | 1040 fF | 1135 fF |

At band 31 (tt, `--at band=31`) the differential capacitance is 703 fF in the schematic and 835 fF extracted, so the band range shrinks from 475 fF to 441 fF.

Most of the lost Q is in the switch nodes. With the resistors of those nets shorted in a copy of the netlist, Q at tt returns to 76; with those of outp and outn shorted, only to 56. The diffusion contacts of the switches dominate: each has 185 ohm, and a switch has about one contact for every 0.34 um of width on each side, so bit 4 sees about 0.7 ohm on each side whatever its finger count. The capacitor straps, the vias and the outp and outn buses add less.

Most of the added capacitance is an overlap capacitance of met4 over met3 (84 aF/um2) that Magic adds over the area of each MIM on top of the kit's MIM model: 26 fF between outp and outn over the fixed capacitor, and 28 fF between each tank node and its bit 4 capacitor's bottom plate. The capacitor's top plate lies between these two metals, so this part is likely counted twice.

Labels on inner nets change Magic's result. With the switch nodes labelled, the netlist held about 70 fF more on each bit 4 switch node than Magic's capacitance-only extraction, and the bank's capacitance at band 31 rose from 840 fF to 912 fF. The layout therefore labels its ports only.

With the extracted netlist put in place of the bank subcircuit in the oscillator bench (benches/osc.sp at band 16, tt, trim 16 on both tanks), the extracted banks moved the frequency from 3.201 GHz to 3.068 GHz and the differential swing from 1.27 V to 1.21 V. The fixed capacitor was therefore cut from 16.5 um to 14.6 um a side, which takes about 126 fF off the bank's differential capacitance, and the same bench on the reduced, merged netlist reads 3.218 GHz at band 16. The `blocks` bench on the extracted bank at tt (`signoff sim signoff/himqo.toml blocks --corner tt`) then reads f_low 2.913 GHz, f_high 3.557 GHz and an overlap of 63.9 MHz, and its search keeps band 16 at a lock vctrl of 0.900 V with Kvco 128 MHz/V.

The table above was taken with the 16.5 um fixed capacitor. With 14.6 um, `signoff run signoff/bank.toml` reads bank_q 47.3, 34.3 and 70.2 at tt, ss and ff, a differential capacitance of 1149 fF at band 0 and 709 fF at band 31 (tt), an area of 21767 um2 and 1082 fF of wiring capacitance.

With the six-bit trim cells and the 13.8 um fixed capacitor, `signoff run signoff/bank.toml` reads bank_q 46.9, 34.2 and 69.7 at tt, ss and ff, a differential capacitance of 1151 fF at band 0 (tt), an area of 42325 um2 and 1402 fF of wiring capacitance. Each trim bit's MIM units are merged into one device with m = N and mult = N in both netlists (doc/notes/bank-trim-mismatch.md).
