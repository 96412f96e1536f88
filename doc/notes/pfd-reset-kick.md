# PFD reset gate loading the flip-flop outputs

## What failed

The first detector took its reset NAND straight from the flip-flop outputs (qup on input A, qdn on input B). In the PFD testbench at tt, DN rose 8.3 ps before UP with ref and fb aligned, and the UP minus DN width grew about 1.2 times faster than the phase error.

## Cause

The Q output of sky130_fd_sc_hd__dfrtp_1 is weak. When the NAND switched, its input capacitance kicked the later Q and slowed its top half by about 10 ps, so the output that arrived second always came out late. Input A sits next to the gate output and couples more than input B, which gave the offset at zero error.

## Fix

The reset now comes from the driven outputs up and dn, through two nand2_1 gates in parallel with swapped inputs, so both outputs see the same load and the same kick. Two dummy nand2_1 gates load upb and dnb the same way. With 10 fF loads the testbench then read 0 ps UP/DN skew at lock and a gain between 1.00 and 1.08 for errors of 5 to 50 ps of either sign at tt, ss and ff.
