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

## Second cut

The clean-clone CI run of commit 6cb3d1c gave the dco bench 4.6, 6.0 and 3.9 CPU minutes at
tt, ss_hot and ff_cold against its share of 4. Every step of the sweep sat at the 5 ps cap
at ss_hot (68,718 time points for the sweep, build/dconoise/base_ss), and a short run of
band 16 with its kit buffers replaced by resistors took about half the CPU time of the same
run with them. The six kit buffers of the sweep deck, each with its parasitic network, cost
more than the DCO itself.

The bench now drives every code pin from two level buffers (hi and lo). An `.if` chain that
the bench writes places the DCO with each pin on hi or lo for the band or point of the run,
and ngspice evaluates it again at each reset. The fine deck went from 13 buffers to 2 and
the sweep from 6 to 3. The sweep's step cap is 7 ps, band 0 takes a 48th of its guessed
period (5 ps), each half of a band holds 6.3 guessed periods and the bench reads 3 whole
periods after skipping 2. The start-up run takes a 10 ps step and ends 11 ns after en falls.
One operating point of the sweep (band 11 at ff_cold, build/dconoise/p1a_ff) reported a
singular matrix at an internal node of the clamp and then solved by dynamic gmin stepping,
so the sweep and fine decks drop an operating-point warning only when the solution of its
own run follows it.

| Corner | Run (build/dconoise) | CPU minutes before | CPU minutes now |
|---|---|---|---|
| tt | p1e_tt | 4.6 (CI) | 2.95 |
| ss_hot | base_ss, p1d_ss | 5.90 | 3.19 |
| ff_cold | p1e_ff | 3.9 (CI) | 2.86 |

The machine ran at a load of 11 to 15 during these runs. The figures moved as below. The
ff_cold reference is the unchanged sweep deck run alone (build/dconoise/cmp_ff). Every band
end moved by at most 0.15 %, but the least overlap is the difference of two band ends about
45 MHz apart, so it moved by 2.2 points at ff_cold. With the 7 ps cap and 7.3 periods it had
moved by 0.6 points (build/dconoise/p1b_ff).

| Figure | tt, CI | tt, now | ss_hot, before | ss_hot, now | ff_cold, before | ff_cold, now |
|---|---|---|---|---|---|---|
| f_low_ghz | 1.27 | 1.2686 | 0.82087 | 0.82081 | 1.7709 | 1.7717 |
| f_high_ghz | 6.15 | 6.1547 | 4.3920 | 4.3916 | 7.6826 | 7.6858 |
| overlap_min_pct | 24 | 23.97 | 24.06 | 23.89 | 30.44 | 28.20 |
| fine_step_mhz_4g | | 1.610 | 2.479 | 2.469 | | 1.119 |
| bias_start_ns | | 39.8 | 55.82 | 55.81 | | 28.4 |
