# Phase-step bench: settling periods at two crossings

At the crossings ss_rc_low and ff_hot (`doc/crossing_runs.md`) the steps bench gave no
phase_steps figure. At ss_rc_low 4 of 16 mismatch seeds (0, 10, 11 and 15) and at ff_hot 2 of
16 (6 and 12) ended with the PG 0.12 to 0.43 % faster than the DCO over the six measured
periods, and the bench counts such a seed as unlocked. The seeds that locked gave 3.60 ps and
4.12 ps against 7.8 ps.

The trim is not the cause. Seed 15 at ss_rc_low was trimmed to within 0.04 % of the DCO,
while seeds 2 and 3 locked at -0.2 %. Its locked deck, rerun in ngspice for 60 periods in
place of 17, shows the PG still pulling in during the measured window, and from about 20
periods on it sits within 0.01 ps of the DCO. The bench waits ten periods before it measures,
which is too few where the injection pulls in slowly. Only seed 15 was rerun this way.

Fix, not made yet: a longer settle before the measured periods in the steps bench, with the
same lock test. The row stays listed in `signoff/pending` until the bench is mended and the
crossings are rerun.

The bench now settles by measurement. A locked run is measured after 6 periods when the PG's
edges move by at most 0.25 ps a period against the DCO's over each of the 4 measured periods,
and is otherwise run again with 24 settling periods, after which a PG that still moves counts
as unlocked. At tt 11 of 16 seeds needed the longer run with a tolerance of 0.1 ps
(`steps-cpu-time.md`). The crossings have not been rerun with it.
