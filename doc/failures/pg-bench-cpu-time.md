# pg bench over its CPU share

The pg bench ran the start-up steps of every N from 8 to 16 on block runs, one DCO or PG run
for every window that the steps counted, each run 16 periods long. At tt its first 41 runs
(N = 8, 9 and part of 10) took 9.1 CPU minutes, about 13 s a run, and a whole bench takes
about 140 runs, so about 30 CPU minutes a corner against a share of 6. The PG runs cost the
most, because the PG deck carries the eight output buffers and their loads, and a run at
2 GHz simulates 8 ns. A DCO run costs about 3 s of CPU per simulated ns at 4 GHz and tt and
1.3 s at 2 GHz, of which less than 1 s a run is the operating point. A larger time step
does not help: at 6 ps the DCO deck needed more Newton iterations a step than at 4 ps and
cost more per simulated ns.

Short PG runs drift. A PG run of 8 periods that starts from the operating point at a trim
code not run before moved by 0.3 to 1.5 % between the halves of its record, even with the
ring supply started at the level of a run at the neighbouring codes, so nearly every such
run had to be repeated. The 1.3 pF on the ring supply settles through the ring's own
load in a few ns. DCO runs of 8 periods settled well enough from the second run on.

## Fix

The bench now takes two curves once and runs only the codes the steps end on.

| what | runs |
|---|---|
| DCO tuning curve: bands 0 and 16 at fine 128, band 16 at fine 0 and 255 | 4 DCO runs of 8 periods |
| trim curve at the N = 16 codes: trim 0, 12, 16, 20 and 31 | 5 PG runs of 16 periods |
| each N: the code that FLL ends on | 1 or 2 DCO runs |
| each N: the trim code that TRIM chooses, switching to the lock code after 16 periods | 1 or 2 PG runs of 24 periods |
| fine 159 and 160 at the N = 16 band and trim | 2 PG runs of 24 periods |

The DCO's period is linear in both codes, and the fine bank adds the same period at every
band (at tt, 0.1011 ps a code at band 17 and 0.1015 ps at band 12 in the first run). The
curve is shifted to meet the nearest run on the same band, and every band that has been run
joins the band curve. BAND, GAIN and FLL then run on the curve's counts by the logic's
rules. If the code that FLL ends on has not been run, it is run, the curve is shifted to
it, and the steps are repeated until they end on a code that has been run. TRIM works the
same way with the trim curve, scaled to the nearest trim code run at the same band and fine
code, or before any such run, to the PG against the DCO on the nearest band. The run of the
chosen trim code goes on at the lock code after its fine bits switch through kit cells, so
the detuning at the lock code needs no run of its own.
