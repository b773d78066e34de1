# dco bench over its CPU share

The dco bench took 6.79 CPU minutes at tt (signoff sim, before commit ec9cb85) against its
share of 4 minutes a corner. The sweep took about 5 of them: 64 runs, each with its own
operating point (about 470 Newton iterations, since the first attempt always falls back to
gmin stepping), 300 ps of lead-in and 8.4 periods at a step of at most 5 ps, which gives the
slow bands about 160 steps a period. The fine points took 1.2 minutes (20 periods at 100
steps a period, capped at 2 ps) and the start-up run 0.6.

The sweep now runs each band once, at fine 0 and then at fine 255 after a step of the fine
code, so it solves 32 operating points instead of 64. Each half lasts 7.3 periods of a
guessed period, which is extended from the two bands before (the period is nearly linear
in the band) and is within about 1 % of the measured one. The step is a 35th of the period,
capped at 5 ps. The fine points run 12 periods at 60 steps a period, capped at 5 ps.

| Corner | Run | CPU minutes | Largest change of a band end |
|---|---|---|---|
| tt | build/dco-work/pair_tt | 5.75 | +0.15 % (band 0, fine 0) |
| ss_hot | build/dco-work/bench_ss | 5.36 | |
| ff_cold | build/dco-work/pair_ff | 3.70 | about +1 % (band 0, fine 0) |

The tt and ff_cold runs used a copy of the bench that differs from commit ec9cb85 only in
how it is started, and the ss_hot run used the commit itself. The fine step at 4 GHz moved
from 1.604 to 1.597 MHz at tt, and every row and check of the bench is printed as before.

A larger step cannot close the rest. At a 15 ps cap the sweep ran at tt within 0.2 % of the
5 ps figures, but at ff_cold every band from 17 on stopped with "timestep too small" at the
inner gate node of the band-4 kit buffer once the step reached about 8.6 ps (scratch run
build/dco-work/fast_ff). The bench is still about 1.75 CPU minutes over its share at tt and
1.4 at ss_hot.
