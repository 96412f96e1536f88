# PFD reset delay at the fast corner

## What failed

With sky130_fd_sc_hd__dlygate4sd1_1 after the reset NAND, the delay from the later of up and dn to the flip-flop reset pins was 146.8 ps at ff (1.89 V, -40 C). The architecture, section Blocks, asks for a reset delay of at least 150 ps at every corner. A sky130_fd_sc_hd__dlygate4sd2_1 in its place gave 147 ps once the outputs drove the pump.

## Cause

The delay cell's short-channel stages speed up by about half from ss to ff, and the larger output drivers shortened the path from the outputs to the reset gate.

## Fix

The reset now passes through sky130_fd_sc_hd__dlygate4sd2_1, whose middle stages are 0.18 um long, and then a sky130_fd_sc_hd__buf_1. The PFD testbench reads a reset delay of 189 ps at ff, 260 ps at tt and 371 ps at ss. The minimum UP and DN pulse at lock is then 591 ps at ff, 708 ps at tt and 933 ps at ss.
