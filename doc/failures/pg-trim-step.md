# PG trim step at the limit

With a sink unit of 4 fins (1/4-size PG, mid trim near the DCO), the step from trim 0 to 1 was
1.48 % at tt, band 31, fine 128, against the 1.5 % budget. The sink pulls the ring supply down
faster as it grows, so the step is largest at code 0 and about half that at code 31.

Fix: a unit of 3 fins. The largest step at tt fell to 1.1 %, and the trim still spans about
-9 % to +9 % of the DCO at the three corners.
