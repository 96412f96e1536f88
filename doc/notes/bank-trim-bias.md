# Trim bit weights and the back node resistors

Each trim back node is held at vdd/3 through a res_high_po_0p35 resistor of 25 um for each trim cell of its bit (25 to 800 um), drawn as 12.5 um bars in series, two bars a cell. Its conductance then scales with the bit, and bit 5's back node settles with a time constant of about 0.4 us, far below any trim update rate.

## Length a cell

The first draft held every back node at vdd/3 through the same 26 kOhm (l = 25 um). An AC sweep of the schematic bank over the 64 codes at 3.2 GHz (band 16) gave these steps, in fF a node for each trim cell of the bit:

| Bit | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| tt, 25 um on every bit | 0.245 | 0.261 | 0.267 | 0.270 | 0.271 | 0.271 |
| tt, 25 um for each cell of the bit | 0.245 | 0.256 | 0.256 | 0.256 | 0.256 | 0.256 |

The small bits fell short because the resistor's body capacitance and its conductance load a back node whose capacitance is only a few fF. Shortening the resistors made bit 0 smaller still (0.222 at 12.5 um, 0.139 at 6 um), and lengthening only the small bits' resistors made it smaller as well (0.216 with 100 um on bit 0), so neither the conductance nor the body capacitance alone sets it. With 25 um for each cell the bank's Q at band 16 rose from 76 to 80 at tt. These runs wrote each resistor as one device.

## Bars in the schematic

The model of a single res_high_po puts its body capacitance at its two ends, so a long resistor written as one device adds a large capacitance right at its back node. In the drawn bars the same capacitance is spread along the resistor, mostly behind tens of kOhm, and the large bits lose less of their step. The schematic (cells/bank.sp) therefore writes each bias resistor as its drawn bars in series. The netlist match merges series resistors, and LVS and the sign-off's netlist match pass with either form.

With every bit at the first unit sides (1.4 um series, 1.6 um shunt), the bars changed the schematic's weights at tt from 0.96, 2.00, 4.00, 8.01, 16.01 and 32.03 to 0.93, 1.93, 3.91, 7.96, 16.05 and 32.23. Part of the unit sides of each bit (Trim bit weights in the drawn bank) makes up for this. With the present unit sides, the one-device form would read the small bits up to 9 % above bit 5 (0.329, 0.338, 0.326, 0.319, 0.319 and 0.311 fF a cell at tt) and would not be monotonic (a step of -0.02 fF at ff), while the bars gave 0.334, 0.343, 0.334, 0.333, 0.336 and 0.329 fF a cell and a smallest step of 0.11 fF. With the unit sides raised for range (Trim bit weights in the drawn bank) the bars give 0.349, 0.359, 0.350, 0.348, 0.348 and 0.344 fF a cell at tt.

## Loss

The resistors' conductance reaches the tank through the series units, so the larger series units of the present trim couple a little more of it. On the extracted bank the bank's Q at band 0 and code 0 is 46.7 at tt, 34.1 at ss and 69.2 at ff, within 0.1 of the figures with the first unit sides, and at band 16 it is 59.6, 46.5 and 76.8.

## Joined bars in the tanks' netlist

Every bar adds two nodes to the oscillator's transient, and with 300 bars in each bank a 44 ns oscillator run took 94 s against 67 s once the inner bars of each chain were joined. The tanks' netlist (`build/layout/bank_rc_merged.spice`) therefore keeps the three bars at each end of a chain as drawn and joins the rest into one device (scripts/bank_reduce.py). On the extracted bank at tt and ff every bit's step a cell stays within 0.3 % of the netlist with every bar, the largest step within 0.006 fF and the bank's Q within 0.5. With only one bar kept at each end, bits 2 and 3 fell by 1 to 2 % and the largest step rose from 0.257 to 0.300 fF at tt. `signoff/bank.toml` judges the bank on the netlist with every bar.
