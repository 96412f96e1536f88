# Trim layout rules

The drawings of the six-bit trim failed Magic's full rules and LVS in the places below. All were fixed in `layout/bank.tcl`, and `make bank-drc` and the drc check of `signoff run signoff/bank.toml` then show only the licon.16 markers on the 252 trim varactor gates (doc/notes/bank-varactor-drc.md).

| Rule | Where | Cause | Fix |
|---|---|---|---|
| met3.4, met3 overlap of via2 under 0.025 um (24 markers) | The via2 of each back node riser on its track (first floorplan) | The via helper grew met3 by 0.02 um in y | Grow met3 and met2 by 0.04 um in y |
| capm.11, MIM spacing to unrelated met3 under 1.34 um (4 markers) | The top series unit of bit 0 (first floorplan) | The via2 landing of the bit's track lay 1.27 um above the unit's MIM | Put the top series units 2.5 um below the first track instead of 2.0 um |
| capm.11 (172 markers) | The first cell of each trim row | The vss line up the rows' left side lay 0.9 um from the MIMs | Move the line 0.6 um further left |
| met3.1, met3 width under 0.3 um (124 markers) | Each cell's back node stack in the rows whose MIMs lie toward the axis | The via3 landing was 0.1 um wider than the met3 strip under it | Draw the strip as wide as the landing |
| met3.2, met3 spacing under 0.3 um (6 markers) | The vss via stack right of the divider | Its met3 landing stopped 0.1 um short of the vss line on the axis | Join them |
| vdd shorted to vss in the extracted netlist (every band read the same capacitance in benches/trim_bank.sp) | The band's supply track | The trim's supply rail height reused the variable of the band's supply track (yvdd), which moved that track and the band's supply straps out of place | Rename the trim's variable (ysupply) |

The trim MIM units (1.4 um and 1.6 um a side) are below the kit generator's own 2 um minimum, which it would enlarge to 2 um with only a warning. The layout script passes `wmin 1 lmin 1` to the generator, and LVS matches the units as drawn.
