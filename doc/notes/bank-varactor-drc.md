# Varactor rules in Magic's full deck

The kit's varactor generator (cap_var_lvt, w = 1 um, l = 0.18 um) draws cells that Magic's full rules refuse, even alone.

| Rule | Cause | Fix |
|---|---|---|
| varac.5, n-well overlap of varactor poly under 0.15 um | The well ends 0.015 um beyond the gate contacts | The layout script widens each finger's well to 1.1 um on each side of the gate centre and draws the rows without the generator's guard ring, which would lie within 0.06 um of the wider well |
| licon.16, all taps must be contacted | Magic's deck counts the varactor gate region as a tap, and no contact can lie under a gate | None in the layout; a 'tool:' row in signoff/pending, with `make bank-drc` standing in |

licon.16 marks every one of the 252 fingers, at the gate of each. A bare generated varactor of any size gives the same marker, and the kit's KLayout deck passes the whole bank. As the deck reads, it builds its set of contacted taps by growing into plain n-tap only, so the varactor type is always left over. Until the kit's deck changes, the drc check of `signoff run signoff/bank.toml` stays open on this rule alone, and the run ends SIGNOFF OPEN. `make bank-drc` (scripts/bank_drc.tcl) runs Magic's full rules on the bank and passes only when every marker is licon.16 on a trim varactor gate of 0.18 by 1 um, once for each of the 252 trim fingers in cells/bank.sp. Any other error fails it.

tests/bank_drc.test runs the same check on a cell of two trim fingers drawn by tests/cases/bank_drc_case.tcl, with BANK_DRC_GDS, BANK_DRC_CELL and BANK_DRC_NETLIST pointing it at that cell and a small netlist. The clean cell passes. A met1 strip under met1.1's width fails, whether it lies between the fingers or forms the cell's edge, and so do a netlist with three fingers and one with none. The strip at the edge first passed. Its marker lay outside the cell's bounding box, and `drc listall why` reports only markers that overlap the box, so the check now lists them over the cell and 10 um around it. The bank still passes with its 252 markers.
