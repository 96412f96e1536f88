# PFD outputs against the pump's switch gates

## What failed

The detector was first sized for an estimated 10 fF on each output. With the pump cell as the load in the PFD testbench, UP rose 141 ps after DN at tt with ref and fb aligned, and upb lagged up by 90 ps.

## Cause

The pump's UP steering switches are PMOS of 32 um total width at 0.35 um length, about 100 fF on each of up and upb by a hand estimate from their sizes. Its DN switches are NMOS of 12 um at 0.15 um, about 20 fF on dn and dnb. Equal drivers therefore gave UP a much slower edge than DN.

## Fix

The UP drivers are sized for their load (6.5 um PMOS) and the DN drivers for theirs (2.35 um PMOS), with each edge trimmed in the testbench so that UP and DN rise and fall together. Two dummy inverters on the DN middle nodes carry the gate width that the larger UP drivers present, so both splitters see the same internal load. The UP and DN edges now agree within 4 ps at tt and ss and 6.6 ps at ff. If you resize the pump's switches, rerun the PFD testbench and retrim these drivers.
