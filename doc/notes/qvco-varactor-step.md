# Varactor model and the time step

With a maximum step of 6 ps (50 points a cycle) the transient aborted with "out of range for cosh" in the kit's cap_var_lvt model at vctrl = 1.35 V, and once at 0.95 V. With 4 ps it still aborted at band 31 and vctrl = 1.35 V, at tt and at ff. The model evaluates cosh of the voltage across its internal capacitance, and a Newton step that overshoots by about 100 V overflows it. The overflow comes where the varactor is biased near its vtr parameter (about 0.16 V), where the series resistance of the model peaks sharply. A reltol of 1e-4 and a trap damping of xmu = 0.4 both made it fail sooner.

The benches now use a maximum step of 3 ps, about 100 points a cycle, which ran band 31 at vctrl = 1.35 V at tt. It costs about 60 % more CPU time than 6 ps. A failed point prints a frequency of 0 and is counted in failed_points. Use the same maximum step in any deck that contains the QVCO.
