# Phase-step bench: trim range at ff_cold with mismatch

At ff_cold, mismatch seed 13 of the steps bench ended its TRIM at code 31 with the PG still
4.36 % slower than the DCO, which the logic takes as FAIL, so the bench printed no worst step
error. The other fifteen seeds trimmed and locked, with a worst step error of 6.28 ps (seed 9)
against 7.8 ps. At tt and ss_hot every seed trimmed, with two or more codes to spare.

The threshold offsets of this seed leave the PG slower than the DCO by more than the trim
reaches from its top code at ff_cold. Which devices set that offset has not been analysed
yet. The fix is open, and phase_steps stands in `signoff/pending` until the corners are
brought up.

With the PG's bias copy and header built from 32 instances each (`pg-spread-repeated-units.md`)
and the bench's own start-up steps (`steps-cpu-time.md`), every ff_cold seed trimmed and
locked: worst step 6.56 ps (seed 8), step sigma 2.62 ps, trim codes 5 to 31, 29.93 CPU
minutes (`signoff sim` of steps at ff_cold on e6e1c26, schematic). Seed 3's DCO ran so fast
that its lock code moved from band 8 to band 11, where the replica slows the PG, and it
trimmed to code 31 with the count 0.39 % under the target, inside the 1.5 % that TRIM
accepts but with no code to spare above. The DCO's own spread, which the trim must absorb
as well, now sets the codes to spare at ff_cold.
