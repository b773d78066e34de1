# pg bench over its CPU share

The pg bench ran the start-up steps of every N from 8 to 16 on block runs, one DCO or PG run
for every window that the steps counted, each run 16 periods long. At tt its first 41 runs
(N = 8, 9 and part of 10) took 9.1 CPU minutes, about 13 s a run, and a whole bench takes
about 140 runs, so about 30 CPU minutes a corner against a share of 6. The PG runs cost the
most, because the PG deck carries the eight output buffers and their loads, and a run at
2 GHz simulates 8 ns. A DCO run at tt costs 2 to 3 s of CPU per simulated ns at 3.7 GHz and
1.3 s at 2 GHz, and about 1 s a run for reading the deck and the operating point. A larger
time step does not help: with a 6 ps step the DCO deck at 3.7 GHz cost 2.6 s per simulated
ns against 2.0 s with 4 ps, because each step needed more Newton iterations.

Short PG runs drift. A PG run of 8 periods, 2 of them skipped, moved by 0.3 to 1.5 %
between the halves of its record, even with the ring supply started at the level of a run
at the neighbouring codes, so nearly every such run had to be repeated. In a PG run at tt
and 3.9 GHz the ring supply rose by 10 mV in the first period and the period then settled
from 251.6 ps to 257.1 ps over six periods, after which it held within 0.1 ps. DCO runs of
8 periods with 3 skipped settled well enough.

## Fix

The bench now takes two curves once and runs only the codes the steps end on.

| what | runs |
|---|---|
| DCO tuning curve: bands 0 and 16 at fine 128, band 16 at fine 0 and 255 | 4 DCO runs of 8 periods, 3 skipped |
| trim curve at the N = 16 codes: trim 0, 12, 16, 20 and 31 | 5 PG runs of 12 periods, 6 skipped |
| each N: the code that FLL ends on | 1 or 2 DCO runs |
| each N: the trim code that TRIM chooses | 1 or 2 PG runs of 12 periods, 6 skipped |
| each N: the PG at the lock code and the chosen trim code | 1 PG run of 12 periods, 6 skipped |
| fine 159 and 160 at the N = 16 band and trim | 2 PG runs of 16 periods, 6 skipped |

A run that still drifts by more than 0.25 % between the halves of its record is repeated
with 8 more periods.

The DCO's period is linear in both codes, and the fine bank adds the same period at every
band (at tt, 0.1011 ps a code at band 17 and 0.1015 ps at band 12 in the first run). The
curve is shifted to meet the nearest run on the same band, and every band that has been run
joins the band curve. BAND, GAIN and FLL then run on the curve's counts by the logic's
rules. If the code that FLL ends on has not been run, it is run, the curve is shifted to
it, and the steps are repeated until they end on a code that has been run. TRIM works the
same way with the trim curve, scaled to the nearest trim code run at the same band and fine
code, or before any such run, to the PG against the DCO on the nearest band. The lock code
is where the shifted DCO curve meets N × 250 MHz.

A run that switched the fine bits through kit cells halfway, to read the lock code in the
same run, was tried and dropped. Two periods after the switch the PG still read up to
0.16 % off (ff_cold, N = 16, fine 140 to 141), and the step from fine 159 to 160 read
0.055 % at tt against 0.039 % from two runs.
