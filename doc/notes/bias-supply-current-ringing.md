# Bias supply current read from one time point

The supply current read at a single time point changed from run to run (242 to 265 uA at tt) although every node voltage was settled. Trap integration rings on the current through a voltage source that drives large gate capacitance, and the value alternated between about 245 and 271 uA from one time step to the next. The bias testbench now averages every current over a 40 to 100 ns window, which gives 257.7 uA at tt. Read currents in the other benches the same way.
