# PG .noise operating points at ff_cold take minutes to fail

The `.noise` session runs every bias point with 1 Tohm shunts and runs the points whose
operating point failed again with 100 Gohm. In the model bench at ff_cold
(`build/model-noise/ff_cold-1`, schematic, PG at band 8, fine 155, trim 17), the PG's
session failed the operating point of every second or third node analysis at its first bias
point. Each failure went through dynamic gmin, true gmin and source stepping and the
transient operating point before "NOISE operating point failed", about 90 s a node, while a
node that solved took 1 to 2 s. At that rate the session's eight bias points take close to
an hour of CPU before the failed points run again with 100 Gohm, against 82 s for the whole
session at tt.

Cause: at ff_cold the PG fixture's operating point does not converge with 1 Tohm shunts
(`char-ff-cold-operating-point.md`), and each of the nine node analyses of a bias point
solves its own operating point, so a failing point fails up to nine times.

Fix, not yet run: solve each bias point's operating point once, with the shunt that solved
the point before, and take every node's `.noise` from that one solution, so that a failing
shunt costs one failed operating point instead of nine.
