# Bias current over temperature

The constant-gm core holds the transconductance, not the current. Its current goes as 1/(mobility R^2), so it rises with temperature as the mobility falls and moves against the res_high_po sheet resistance. At the three corners the two effects cancel, because the slow corner is hot with high resistors and the fast corner is cold with low ones. The outputs stay at 19.6 to 20.3 uA there.

The crossings do not cancel. At ss, 1.71 V and -40 C each output gives 13.4 uA, and at ff, 1.71 V and 105 C it gives 29.1 uA, that is -33 % and +45 % from tt. Every tail that is mirrored from an ib port moves by the same ratio, so you must size tails and loads for 0.67 to 1.45 times their nominal current. This is not fixed in the bias block. A resistor with a larger positive temperature coefficient than res_high_po would flatten the spread, but it would no longer give a constant gm. The pump does not depend on it, because its current is set from vpump across a resistor.
