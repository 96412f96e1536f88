# Bank netlist differs from build to build

## Failure

Two builds of the same layout gave two different reduced bank netlists. Magic's
resistance extraction (scripts/bank_extract.tcl) numbers a net's inner nodes
(`net.t3`, `net.n17`) and orders its lines differently on each `make layout`,
and three capacitances on vdd's wiring differed in the sixth digit (1.53126
against 1.53127 fF). The network was the same: with the numbers taken off and
the lines sorted, the two full extractions differed in those three values
alone. ngspice numbers nodes in the order they first appear, and the reduction
(scripts/bank_reduce.py) removed equal-degree nodes in file order, so each build
rounded differently and moved the benches' figures in their last digits: the
ff overlap read 70.43 MHz in one clean-clone CI run and 70.53 MHz in the tree
before, on the same cells. A clean-clone CI run and a run of the same tree on
another build could not be expected to print the same figures.

Two hand-in CI runs of this tree's predecessors ended SIGNOFF FAIL on the spec
group, and the part of their output that was kept named no row. A figure near
its limit that moves with the build is one possible cause; it is not confirmed.

## Fix

- scripts/bank_reduce.py first names every inner node canonically: each node is
  coloured by its net and its neighbourhood until the colours stop splitting
  (Weisfeiler-Lehman refinement, anchored on the device names that Magic keeps),
  a net's nodes are numbered from 0 with device pins first, the lines are
  sorted, and every value is rounded to 5 significant digits.
- The reduction removes one node with the fewest neighbours at a time, by name
  among equals, instead of in file order.
- The two full extractions above (the work tree's build and a clean clone's)
  now reduce to byte-identical bank_rc.spice and bank_rc_merged.spice, with no
  node left untold apart. The merged netlist has 929 resistors and 427 nodes
  (835 and 417 before, in file order), with the same total capacitance
  (1473.99 fF).
- tests/test_bank_reduce.py reduces a hand-written network and the same network
  numbered, ordered and rounded otherwise (tests/cases/bank_network_renumbered.spice)
  and expects the same text.
- `make signoff` prints each specification table's rows not met after the CPU
  ledger, so that the kept tail of a CI log names them.
