# Behavioural clock output stepped with the fine code

The first run of the loop with the transistor TDC and output buffers (tt, 8 reference
cycles, behavioural DCO, PG and counter) stopped at 17 ns with "Timestep too small",
trouble with node `b.xtop.xpg.bck#branch`. The behavioural PG delayed ck_pg by a time
that it turned into phase with the present frequency, so the step of 39 fine codes at
PHASE entry stepped the phase of ck_pg itself, and the source had no finite slope to
follow.

The ck_pg and ck_dco delays are now taken in cycles at the fitted frequency, a constant,
and the same run went through all its cycles.
