# Operating-point warnings in the model bench's point lists

The model bench's characterisation runs many codes in one ngspice session, each point with
its own operating point after `reset`. At tt, band 3 at fine 128, the 46th point of a DCO
session printed "singular matrix: check nodes n.xdco.nenp#t and vdd#branch" during dynamic
gmin stepping, which then completed, and the initial transient solution followed. The bench
stopped, because sim.run_past_op_warnings drops such warnings only before the first initial
transient solution of a log, and this one came after it.

Fix: the characterisation reads its logs point by point. An operating-point warning is
dropped only when an initial transient solution follows it before the next point starts.
A warning with no solution after it still stops the bench.
