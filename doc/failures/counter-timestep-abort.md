# Counter bench transient aborted near a kit buffer

The DCO case of the counter bench (counted clock at 7.6 GHz, PG phases at 3.7 GHz,
tt) aborted with "Timestep too small ... trouble with node xbph0.n_m0_g" at 1.526 ns
with a 5 ps maximum step and at 20.6 ns with a 4 ps maximum step. At ff_cold both
the DCO case and the first sweep run aborted at 4 ps and at 3 ps. Every abort named
an input node of the phase 0 kit buffer, whose first-stage output was settling
within microvolts of ground while the TDC clock edge kicked the phase lines.

The abort does not move with abstol, vntol, chgtol, trtol, itl4, rshunt or the
trapezoidal damping factor xmu, and gmin has no effect on the OSDI devices. A 3 ps
or 2 ps step grid passes the same time point, and so does Gear integration, which
the project does not use.

The bench now runs each simulation at a 4 ps maximum step and, when the log shows
this abort, runs it again at 3, 2 and 1.5 ps. The sweep runs in chunks of 32
positions so that an abort costs less. Any other failure, or an abort at 1.5 ps,
fails the bench.
