# Kit cells stalled the PG and DCO block runs

Three numerical failures came from the kit cells around the blocks, none from the blocks.
At tt, a kit INVx1 standing for the counter's clock input, with its output left bare, stopped
the PG run with "timestep too small" at 79 ps; a 0.15 fF wire load on the output cured it.
At ff_cold, band 31, trim 0, the operating point failed with the code bits tied by TIEHIx1 and
TIELOx1 cells, whose inner node is held only by a leaking device at -40 C. A DCO run at tt,
band 31, failed at the first clock edge with a maximum step of 9.7 ps.

Fix: every kit cell output carries a wire load, the code levels come from one BUFx2 per level
with its input on a rail, the maximum step is 4 ps at most, and a run whose operating point
fails is started again with the rings the other way round (at most four tries).
