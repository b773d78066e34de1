# Phase-step bench: trim range at ff_cold with mismatch

At ff_cold, mismatch seed 13 of the steps bench ended its TRIM at code 31 with the PG still
4.36 % slower than the DCO, which the logic takes as FAIL, so the bench printed no worst step
error. The other fifteen seeds trimmed and locked, with a worst step error of 6.28 ps (seed 9)
against 7.8 ps. At tt and ss_hot every seed trimmed, with two or more codes to spare.

The threshold offsets of this seed leave the PG slower than the DCO by more than the trim
reaches from its top code at ff_cold. Which devices set that offset has not been analysed
yet. The fix is open, and phase_steps stands in `signoff/pending` until the corners are
brought up.
