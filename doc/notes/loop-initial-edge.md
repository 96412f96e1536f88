# Loop deck settled one cycle off

The first transient of the behavioural loop deck ended with a 9999 ps phase error, so the loop had slipped one reference cycle and locked one cycle away. The feedback clock started high at time zero while the reference started low. The PFD took that level as a feedback edge and drove DN for 5 ns before the first reference edge, which pushed the phase error from 0.1 to 1.1 reference cycles within 250 ns. Both clocks now start low (reference edge at 3 ns, feedback edge at 4 ns), and the run settles from the intended 1 ns step without a slip. The printed phase error is also wrapped to half a reference cycle, because a slip leaves the loop locked and must not read as a 10 ns error.
