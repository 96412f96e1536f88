# Divider and buffer noise at their switching points

The noise bench holds a copy of each divider and buffer cell at its switching point (inputs balanced at the tank's common mode, or a clock input at VDD/2), integrates the output noise that .noise gives at a node, and divides it by the slope of the same node's edge in a transient of the chain driven at 3.2 GHz.

A trial run of the divider deck at tt that read every stage of each c2c buffer gave 2.5 ps of edge jitter for the divider's buffer and 1.6 ps for the clk_i buffer, both from the node u before the driver. At DC every stage of the chain sits at its trip point, so a later node carries the earlier stages' noise times the chain's small-signal gain: u's integrated noise reached 59 mV. The edges never see that gain, because they are slew-limited, and u's edge rose at 23 V/ns.

Each cell's jitter is now read at its first switching node, where its own front end's noise has not been multiplied yet: w (the self-biased inverter) of each c2c, qb of the TSPC stage and fb of div8. The bench's run at tt (band 18) read 349 fs for the divider's c2c, 223 fs for the clk_i buffer, 54 fs for the TSPC stage and 18 fs for div8, before the loop's shaping.

The CML divider's balanced DC point is not stable. With both clock inputs at the common mode the operating point settles with the latches held, its differential output noise reads about 6 uV, and its jitter reads under 1 fs. Its figure is therefore low, and the divider's total rests on the c2c, TSPC and div8 figures.
