# Phase-step bench over its CPU share

The steps bench's share is 8 CPU minutes a corner for all 16 seeds. The bench as it stood
(band search, gain and FLL on the nominal netlist, then for each seed an FLL of two windows
from the nominal lock code, a whole 5-bit TRIM search and a locked run of 10 settling and 6
measured periods) took 25.67 CPU minutes at tt in one `signoff sim` run (schematic, PG of
148 devices). Timing its ngspice runs gave this split:

| runs | number | CPU | each |
|---|---|---|---|
| DCO counts (pg_dco.sp, 10 periods) | 81 | 10.4 min | 7.7 s |
| PG counts (pg_free.sp, 10 periods) | 80 | 10.4 min | 7.8 s |
| locked runs (steps_lock.sp, 17 periods) | 16 | 5.0 min | 18.6 s |

Four seeds whose FLL pinned repeated the whole band search, which took about a third of the
DCO counts. Runs of one deck at several lengths gave its CPU per simulated ns at tt:

| deck | operating point | per simulated ns |
|---|---|---|
| PG free-running with its output buffers | 1.5 s | 2.6 s |
| DCO with a PG as its injection load | 0.9 s | 2.5 s |
| PG locked to the DCO, 80 steps a period | about 1 s | 4.4 s |

So one seed needs at least one DCO count, two PG counts and a locked run of about 11 periods
at 4 GHz, about 8 ns of simulation in all, near 35 s with the 148-device PG. Sixteen seeds
and the nominal band search do not fit in 8 minutes at that rate.

## Changes

Each seed now counts its DCO once at the nominal lock code and takes its lock code from the
nominal gain, moving to the next band when that code falls off the fine range. TRIM starts
from the code that the nominal PG and the seed's DCO offset suggest and counts only until
two adjacent codes bracket the target, then keeps the nearer, which on a monotone curve is
where the logic's binary search ends (unit tests compare the two). The locked run measures
after 6 periods when the PG's edges move by at most 0.1 ps a period against the DCO's over
each of the 4 measured periods, and is otherwise run again with 24 settling periods, which
covers the crossings where the PG took about 20 (`steps-settle-at-crossings.md`).

A PG count needs about four periods before its period holds within 0.25 % (runs with two
skipped periods drifted by 0.4 to 0.9 %), and a DCO count at band 2 drifted by 0.27 % with
two, so both stay at 10 periods with 4 skipped.

## Result

With the 257-device PG the bench took 24.79 CPU minutes at tt (`signoff sim` of b1da621's
steps.py, settle tolerance 0.1 ps): 2.02 minutes for the nominal band search, gain and FLL,
0.86 to 1.14 minutes for a seed that settled in 6 periods, and 1.5 to 2.3 minutes for the 11
seeds that were run again over 24, whose PG still moved by 0.11 to 0.27 ps a period after 6.
The tolerance is now 0.25 ps a period (0.1 % of the period, the earlier bench's lock test),
where the step errors move by under 0.03 ps. The heavier PG costs about a third more a run
than the 148-device one.

The share is still missed by about a factor of two. What remains is near the floor of this
structure: at least one DCO count, two PG counts of 10 periods and a locked run of 11 periods
a seed, plus the nominal search. Cutting it further needs shorter counts, which in turn need
a PG start-up that settles within one or two periods (the ring supply and pbias starting at
their running levels), or a share sized from these measured rates.

The count runs were reworked after this, with the DCO and the PG counted in one deck and
the trim code predicted from each seed's first count (`steps-count-runs.md`).
