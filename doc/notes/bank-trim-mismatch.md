# Trim varactor multiplier and mismatch

Each trim bit's varactor is drawn as 2N fingers of w = 1 um, l = 0.18 um, and Magic extracts them as one device with m = 2N. The kit's cap_var_lvt model can also take the fingers as vm = 2N on one instance. The two forms describe the same device but differ in two ways.

| Property | m = 2N | vm = 2N |
|---|---|---|
| Netlist match (LVS and the extracted netlist against the schematic) | 2N fingers | one finger |
| Mismatch | one sample for all 2N fingers | averaged over 2N fingers |
| Fixed 0.15 fF from each terminal to the bulk (c3, c4) | 2N times | once |

The schematic (cells/bank.sp) writes m = 2N, because the sign-off's netlist match multiplies by m only. The netlists that the sign-off checks against the schematic (`build/layout/bank_rc.spice` for the bank, `build/layout/bank_rc_merged.spice` for the tanks) keep m = 2N for the same reason. A first build wrote vm there, and the pex check of `signoff run signoff/bank.toml` refused it (XV0p is cap_var_lvt W=2 in the schematic and W=1 in the layout), so bank_q gave no value.

Every bench run writes the vm form itself. `bench::prepare` in scripts/benchlib.tcl rewrites each cap_var_lvt instance with m = 2N (and no vm) in the netlist that signoff supplies, or in the schematic cells, to vm = 2N, and adds (2N - 1) x 0.15 fF from the gate and from the well to the bulk net, so the nominal capacitance is that of the m form. An earlier build step wrote the same form as a file, and on the extracted bank at tt (benches/trim_bank.sp, band sweep and all 64 trim codes at band 16) the two forms agreed within 4e-5 fF at every one of the 96 points.

The MIM units need no rewrite. Magic gives each unit of an array as its own device, and `scripts/bank_reduce.py` merges the units of each bit into one device with m = N and mult = N, which the netlist match reads as N units and whose mismatch the kit's model averages over mult. Both sign-off netlists carry this form.

The rewrite is a stand-in for a netlist match that knows the kit's vm, and it is listed in signoff/pending.
