# PG .noise operating points at ff_cold take minutes to fail

A `.noise` session holds every ring node and the ring supply at each bias point of a cycle
and runs one noise analysis per held node, each with its own operating point. The session
used to run every bias point with 1 Tohm shunts and then run the points whose operating
point failed again with 100 Gohm. In the model bench at ff_cold (`build/model-noise/ff_cold-1`,
schematic, PG at band 8, fine 155, trim 17), the PG's session failed the operating point of
every second node analysis at its first bias point (ph0, ph2, ph4, ph6). Each failure went
through dynamic gmin, true gmin and source stepping and the transient operating point
before "NOISE operating point failed", about 90 s a node, while a node that solved took 1
to 2 s. At that rate the session's eight bias points take close to an hour of CPU before
the failed points run again, against 82 s for the whole session at tt.

## Cause

At ff_cold the PG fixture's operating point does not converge reliably with 1 Tohm shunts
(`char-ff-cold-operating-point.md`). The clamp voltages are the same for every node of a
bias point, yet the analyses failed and solved in turn, so the outcome depends on the state
that the previous analysis leaves in ngspice. A single `op` ahead of the node analyses
therefore cannot vouch for them, and ngspice's `.noise` always solves its operating point
afresh, so one solution cannot be shared by the nine node analyses of a point.

Run on its own from that run's folder with 100 Gohm, the first bias point at ff_cold solved
all nine node analyses by dynamic gmin stepping in 23 CPU s.

## Fix

The session now checks each node analysis as it runs. When one fails, the point starts
again with the other shunt (`option rshunt` in the control section), and that shunt stays
in force for the following points. A point writes its output files only from analyses that
solved, and every node of a point is taken with the same shunt. A point that fails with
both shunts echoes that it is unsolved, and the bench stops with the points listed. The log
lines of the attempt that failed are dropped before the log is checked, and every other
check stays. A shunt that fails at a corner therefore costs one failed operating point, not
one per node and point.

The first two bias points of the ff_cold deck above, run with the new control section, took
173 CPU s: one failed analysis at ph0 with 1 Tohm, then all 18 node analyses with 100 Gohm.
At tt the first bias point of `build/model-noise/tt-1`'s PG deck gave the same densities to
the last digit for every device and node with the old and the new control section, since
1 Tohm solves every analysis there and no shunt is swapped.

The whole model bench at ff_cold then ran through (`build/model-ff/ff_cold-1`, schematic).
The PG's session swapped to 100 Gohm at its first bias point, after one failed analysis, and
solved its eight bias points in 332 CPU s. The DCO's session solved its 16 bias points with
1 Tohm in 44 CPU s. The bench took 29.66 CPU minutes (`model-bench-cpu.md`).
